import cmath
import math
import re
from pathlib import Path


class BenchError(RuntimeError):
    pass


# ASCII RAW FILES
def read_raw(path):
    """Vectors of one ngspice ASCII raw file: {name: [values]}, complex where the plot is."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror}") from None
    header = {}
    names = []
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: not an ngspice raw file") from None
    complex_data = "complex" in header.get("Flags", "")
    for offset in range(1, count + 1):
        fields = lines[index + offset].split() if index + offset < len(lines) else []
        if len(fields) < 3:
            raise BenchError(f"{path}: variable {offset} is garbled")
        names.append(fields[1].lower())
    index += count + 1
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise BenchError(f"{path}: no Values section")
    values = [field for line in lines[index + 1:] for field in line.split()]
    if len(values) != points * (count + 1):
        raise BenchError(f"{path}: {len(values)} fields for {points} points of {count} variables")
    data = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1):(point + 1) * (count + 1)]
        if int(row[0]) != point:
            raise BenchError(f"{path}: point {point} is numbered {row[0]}")
        for name, field in zip(names, row[1:]):
            try:
                if complex_data:
                    real, imag = field.split(",")
                    data[name].append(complex(float(real), float(imag)))
                else:
                    data[name].append(float(field))
            except ValueError:
                raise BenchError(f"{path}: {field!r} of {name} is not a number") from None
    return data


def node_voltages(data, point=-1):
    """Node voltages at one point of a real plot, keyed by node name without v()."""
    nodes = {}
    for name, values in data.items():
        found = re.fullmatch(r"v\((.+)\)", name)
        node = found.group(1) if found else name
        if "#" in node or node in ("frequency", "time", "temp-sweep", "v-sweep", "i-sweep") or node.endswith("-sweep"):
            continue
        value = values[point]
        if isinstance(value, complex) or not math.isfinite(value):
            raise BenchError(f"{node} is {value!r} at point {point}")
        nodes[node] = value
    if not nodes:
        raise BenchError("no node voltages in the plot")
    return nodes


def nodeset(nodes):
    return ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(nodes.items()))


# FREQUENCY RESPONSES
def db(value):
    magnitude = abs(value)
    if magnitude == 0 or not math.isfinite(magnitude):
        raise BenchError(f"{value!r} has no level in dB")
    return 20.0 * math.log10(magnitude)


def rejection_min(freqs, transfer, low, high):
    """(least rejection in dB, its frequency) of -20 log |transfer| from low to high Hz."""
    band = [(f, -db(t)) for f, t in zip(freqs, transfer) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    if not band:
        raise BenchError(f"no point from {low:g} to {high:g} Hz")
    freq, rejection = min(band, key=lambda item: item[1])
    return rejection, freq


def value_at(freqs, values, target):
    """Log-frequency interpolation of a complex response at one frequency inside the sweep."""
    if not freqs or target < freqs[0] * (1 - 1e-9) or target > freqs[-1] * (1 + 1e-9):
        raise BenchError(f"{target:g} Hz is outside the sweep")
    for index in range(1, len(freqs)):
        if freqs[index] >= target:
            f0, f1 = freqs[index - 1], freqs[index]
            share = 0.0 if f1 == f0 else math.log(target / f0) / math.log(f1 / f0)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def phase_margins(freqs, loop_gain):
    """(crossover Hz, phase margin in degrees) at every downward crossing of |T| = 1.

    T is the return ratio with the feedback sign included, so a loop with no lag has phase 0. The
    phase is followed from the first point, and the margin is the lesser of 180 plus that phase and
    the distance of the wrapped phase from 180, so a lag past 180 never reads as a margin.
    """
    if len(freqs) != len(loop_gain) or len(freqs) < 2:
        raise BenchError("a loop gain needs two or more points")
    crossings = []
    for index in range(1, len(freqs)):
        before, after = abs(loop_gain[index - 1]), abs(loop_gain[index])
        if not (math.isfinite(before) and math.isfinite(after)):
            raise BenchError(f"loop gain is not finite near {freqs[index]:g} Hz")
        if before >= 1.0 > after:
            share = math.log(before) / (math.log(before) - math.log(after))
            freq = freqs[index - 1] * (freqs[index] / freqs[index - 1]) ** share
            phase = math.degrees(value_at(freqs, _unwrapped_phase(loop_gain), freq))
            wrapped = (phase + 180.0) % 360.0 - 180.0
            crossings.append((freq, min(180.0 + phase, 180.0 - abs(wrapped))))
    if not crossings:
        raise BenchError("the loop gain never falls through unity")
    return crossings


def _unwrapped_phase(values):
    """Phases in radians made continuous, so interpolation never crosses the branch cut."""
    phases = [cmath.phase(values[0])]
    for value in values[1:]:
        phase = cmath.phase(value)
        while phase - phases[-1] > math.pi:
            phase -= 2 * math.pi
        while phase - phases[-1] < -math.pi:
            phase += 2 * math.pi
        phases.append(phase)
    return phases


def worst_margin(crossings):
    """The crossing with the least phase margin."""
    if not crossings:
        raise BenchError("no crossing to judge")
    return min(crossings, key=lambda item: item[1])
