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


def _negative_axis_crossings(freqs, loop_gain):
    """(Hz, T) wherever T crosses the negative real axis, interpolated between the points either side."""
    if len(freqs) != len(loop_gain) or len(freqs) < 2:
        raise BenchError("a loop gain needs two or more points")
    crossings = []
    for index in range(1, len(freqs)):
        before, after = loop_gain[index - 1], loop_gain[index]
        if not all(math.isfinite(part) for part in (before.real, before.imag, after.real, after.imag)):
            raise BenchError(f"loop gain is not finite near {freqs[index]:g} Hz")
        if (before.imag > 0) == (after.imag > 0) or (before.real >= 0 and after.real >= 0):
            continue
        share = before.imag / (before.imag - after.imag)
        freq = freqs[index - 1] * (freqs[index] / freqs[index - 1]) ** share
        crossing = before + share * (after - before)
        if crossing.real < 0:
            crossings.append((freq, crossing))
    return crossings


def gain_margins(freqs, loop_gain):
    """(Hz, gain margin in dB) wherever T crosses the negative real axis with |T| below one.

    A crossing where |T| is still above one lies below the loop's crossover and makes the loop
    conditionally stable, not unstable, so it is left out. A loop whose phase never reaches -180
    degrees there has no gain margin in the sweep, and the list is empty.
    """
    return [(freq, -db(crossing)) for freq, crossing in _negative_axis_crossings(freqs, loop_gain)
            if abs(crossing) < 1.0]


def gain_reduction_margins(freqs, loop_gain):
    """(Hz, dB) wherever T crosses the negative real axis with |T| above one: how far the loop's gain
    may fall before that crossing reaches unity and the conditionally stable loop oscillates.

    A loop whose phase never reaches -180 degrees while |T| is above one has none, and the list is empty.
    """
    return [(freq, db(crossing)) for freq, crossing in _negative_axis_crossings(freqs, loop_gain)
            if abs(crossing) > 1.0]


# TRANSIENTS
def _transient(times, values, start):
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a transient needs two or more points of time and value")
    if not all(math.isfinite(value) for value in (*times, *values)):
        raise BenchError("a transient holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the time of a transient does not rise at every point")
    if not times[0] <= start < times[-1]:
        raise BenchError(f"{start:g} s lies outside the run from {times[0]:g} to {times[-1]:g} s")


def settling_time(times, values, start, band):
    """Seconds from start until the values last stood more than band from their final value."""
    _transient(times, values, start)
    final = values[-1]
    last = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last = time
    return last - start


def _extremes(times, values, start):
    """(time, deviation) of the largest deviation from the final value in each half cycle after start.

    A half cycle ends where the deviation changes sign; points on the final value are left out.
    """
    _transient(times, values, start)
    final = values[-1]
    extremes = []
    for time, value in zip(times, values):
        deviation = value - final
        if time < start or deviation == 0:
            continue
        if extremes and (deviation > 0) == (extremes[-1][1] > 0):
            if abs(deviation) > abs(extremes[-1][1]):
                extremes[-1] = (time, deviation)
        else:
            extremes.append((time, deviation))
    return extremes


def swings(times, values, start, share):
    """How many half cycles after start reach share times the largest deviation from the final value.

    A settling that does not cross its final value has one; a damped pair whose successive extremes
    fall by r has 1 + floor(ln(share) / ln(r)).
    """
    if not 0 < share < 1:
        raise BenchError(f"share {share:g} is not between 0 and 1")
    extremes = _extremes(times, values, start)
    if not extremes:
        raise BenchError("the transient does not leave its final value after the start")
    largest = max(abs(deviation) for _, deviation in extremes)
    return sum(1 for _, deviation in extremes if abs(deviation) >= share * largest)


def ringing(times, values, start, floor=0.01):
    """(Hz, damping ratio) of the ringing about the final value after start.

    The deviation from the final value is cut into half cycles where it changes sign, and each
    half cycle gives its largest deviation. Those below floor times the first are left out. The
    damping comes from the mean log decrement of successive extremes, half a period apart.
    """
    extremes = _extremes(times, values, start)
    if extremes:
        extremes = [item for item in extremes if abs(item[1]) >= floor * abs(extremes[0][1])]
    if len(extremes) < 2:
        raise BenchError("fewer than two extremes to measure a ringing from")
    half_period = (extremes[-1][0] - extremes[0][0]) / (len(extremes) - 1)
    decrements = [math.log(abs(first[1]) / abs(second[1])) for first, second in zip(extremes, extremes[1:])]
    decrement = sum(decrements) / len(decrements)
    return 1 / (2 * half_period), decrement / math.hypot(math.pi, decrement)


def margin_of_damping(damping):
    """Phase margin in degrees of a two-pole loop whose closed-loop poles have this damping ratio."""
    if not 0 < damping < 1:
        raise BenchError(f"damping ratio {damping:g} is not between 0 and 1")
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
