import argparse
import bisect
import concurrent.futures
import csv
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import corners as corner_config

# DEVICE GRID
# 50 fingers of 10 um, as the layouts draw them: the kit's overlap capacitance per um falls with the finger count
WIDTH_UM = 500.0
FINGERS = 50
GRID = (
    ("sg13_hv_nmos", 0.45, (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 1.0), (0.0, 1.2, 1.4)),
    ("sg13_hv_nmos", 1.0, (0.2, 0.5, 1.0), (0.0,)),
    ("sg13_hv_pmos", 0.45, (0.2, 0.5, 1.0), (0.0,)),
    ("sg13_hv_pmos", 1.0, (0.2, 0.5, 1.0), (0.0,)),
)
VGS_STOP_V = 3.3
VGS_STEP_V = 0.002

# Six points a decade from 1 nA/um, with 30 uA/um added as the top of the range.
DENSITIES_UA_UM = tuple(float(f"{10 ** (k / 6):.5g}") for k in range(-18, 9)) + (30.0,)

FIGURES = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "vth", "vdss")
COLUMNS = ("device", "l_um", "vds_v", "vsb_v", "id_ua_um", "vgs_v", "vth_v", "vdsat_v",
           "gm_s_um", "gmb_s_um", "gds_s_um", "cgs_f_um", "cgd_f_um", "cgb_f_um")

# PASSIVES
RESISTORS = ("rhigh", "rppd")
RESISTOR_W_UM = 0.5
RESISTOR_L_UM = (20.0, 120.0)
RESISTOR_V = 0.1
# Width lost on each resistor, from its subcircuit's weff and its r3_cmc card's xw (in um). The rhigh
# figure is the one the hand calculation uses. rppd grows instead of narrowing.
NARROWING_UM = {"rhigh": 0.04 + 0.04, "rppd": -0.006 - 0.006}
CMIM_SIDE_UM = 68.0
CMIM_FREQ_HZ = 1e6
PASSIVE_COLUMNS = ("corner", "temp_c", "rhigh_sheet_ohm", "rhigh_end_ohm", "rppd_sheet_ohm", "rppd_end_ohm", "cmim_f_um2")

GENERATOR = "ankpsr model --tables"
KIT = "ihp-sg13g2"


class TableError(ValueError):
    pass


class MeasureError(RuntimeError):
    pass


def effective_width_um(resistor, w_um):
    """Width that the measured sheet resistance of rhigh or rppd refers to."""
    return w_um - NARROWING_UM[resistor]


def resistor_ohm(corner_tables, resistor, w_um, l_um):
    """rhigh or rppd from a corner's passive table: the body on its effective width, and the ends,
    measured at one width, scaled as 1/w like any contact resistance."""
    body_width = effective_width_um(resistor, w_um)
    if body_width <= 0 or l_um <= 0:
        raise TableError(f"{resistor} of w = {w_um} um, l = {l_um} um has no body")
    return (corner_tables.passive(f"{resistor}_sheet_ohm") * l_um / body_width
            + corner_tables.passive(f"{resistor}_end_ohm") * RESISTOR_W_UM / w_um)


def cmim_farad(corner_tables, w_um, l_um, units=1):
    return corner_tables.passive("cmim_f_um2") * w_um * l_um * units


# READER
_MATCH = 1e-9
# Conductances follow a power of the current, so they are interpolated on log scales. Between two
# points 1.47 times apart this keeps gds within 1 % where a straight line is off by up to 10 %.
_POWER_LAW = ("gm", "gmb", "gds")
_CURVE_KEYS = ("vgs_v", "vth_v", "vdsat_v", "gm", "gmb", "gds", "cgs", "cgd", "cgb")
_CSV_FIGURES = ("vgs_v", "vth_v", "vdsat_v", "gm_s_um", "gmb_s_um", "gds_s_um", "cgs_f_um", "cgd_f_um", "cgb_f_um")


class Curve:
    """Figures of one device at fixed L, VDS and VSB against drain-current density, per um of width.

    Between table points every figure is interpolated in log(ID), the conductances in log(figure) as well.
    """

    def __init__(self, ids, figures, label="curve"):
        self.label = label
        self.ids = list(ids)
        self.figures = {key: list(figures[key]) for key in _CURVE_KEYS}
        if len(self.ids) < 2:
            raise TableError(f"{label}: fewer than two points")
        self._log_ids = [math.log(value) for value in self.ids]
        vgs = self.figures["vgs_v"]
        for index in range(1, len(self.ids)):
            if not (self.ids[index] > self.ids[index - 1] and vgs[index] > vgs[index - 1]):
                raise TableError(f"{label}: ID is not strictly increasing in VGS at {self.ids[index]:g} uA/um")

    def _at(self, index, fraction):
        row = {}
        for key, values in self.figures.items():
            low, high = values[index], values[index + 1]
            if key in _POWER_LAW and low > 0 and high > 0:
                row[key] = low * (high / low) ** fraction
            else:
                row[key] = low + fraction * (high - low)
        row["id_ua_um"] = math.exp(self._log_ids[index] + fraction * (self._log_ids[index + 1] - self._log_ids[index]))
        return row

    def _segment(self, scale, value, what, unit):
        low, high = scale[0], scale[-1]
        if not low - _MATCH * abs(low) <= value <= high + _MATCH * abs(high):
            raise TableError(f"{self.label}: {what} {value:g} {unit} lies outside the curve's {low:g} to {high:g} {unit}")
        index = min(max(bisect.bisect_right(scale, value) - 1, 0), len(scale) - 2)
        fraction = (value - scale[index]) / (scale[index + 1] - scale[index])
        return index, min(max(fraction, 0.0), 1.0)

    def at_current(self, id_ua_um):
        if not id_ua_um > 0:
            raise TableError(f"{self.label}: no state at {id_ua_um!r} uA/um")
        low, high = self.ids[0], self.ids[-1]
        if not low * (1 - _MATCH) <= id_ua_um <= high * (1 + _MATCH):
            raise TableError(f"{self.label}: {id_ua_um:g} uA/um lies outside the curve's {low:g} to {high:g} uA/um")
        index, fraction = self._segment(self._log_ids, math.log(min(max(id_ua_um, low), high)), "log density", "")
        row = self._at(index, fraction)
        del row["id_ua_um"]
        return row

    def at_vgs(self, vgs_v):
        return self._at(*self._segment(self.figures["vgs_v"], vgs_v, "VGS", "V"))

    def gate_charge(self, id1_ua_um, id2_ua_um):
        """Gate charge per um between two states, the integral of CGS + CGD + CGB over VGS."""
        start, end = self.at_current(id1_ua_um), self.at_current(id2_ua_um)
        sign = 1.0
        if end["vgs_v"] < start["vgs_v"]:
            start, end, sign = end, start, -1.0

        def gate(row):
            return row["cgs"] + row["cgd"] + row["cgb"]

        vgs = self.figures["vgs_v"]
        points = [(start["vgs_v"], gate(start))]
        points += [(vgs[index], self.figures["cgs"][index] + self.figures["cgd"][index] + self.figures["cgb"][index])
                   for index in range(len(vgs)) if start["vgs_v"] < vgs[index] < end["vgs_v"]]
        points.append((end["vgs_v"], gate(end)))
        charge = sum((v2 - v1) * (c1 + c2) / 2 for (v1, c1), (v2, c2) in zip(points, points[1:]))
        return sign * charge


class CornerTables:
    def __init__(self, corner, curves, passives, temp_c=None):
        self.corner = corner
        self.temp_c = temp_c
        self._curves = curves          # (device, l, vds, vsb) -> Curve
        self._passives = passives

    def passive(self, name):
        if name not in self._passives:
            raise TableError(f"corner {self.corner}: no passive figure {name!r}; there are {', '.join(self._passives)}")
        return self._passives[name]

    @staticmethod
    def _bracket(grid, value, what, label):
        for point in grid:
            if abs(value - point) <= _MATCH:
                return [(point, 1.0)]
        if not grid[0] < value < grid[-1]:
            raise TableError(f"{label}: {what} = {value:g} V lies outside the table's {grid[0]:g} to {grid[-1]:g} V")
        index = bisect.bisect_right(grid, value) - 1
        low, high = grid[index], grid[index + 1]
        fraction = (value - low) / (high - low)
        return [(low, 1 - fraction), (high, fraction)]

    def mos(self, device, l_um, vds_v, vsb_v):
        label = f"{device} L={l_um:g} um at corner {self.corner}"
        keys = [key for key in self._curves if key[0] == device and abs(key[1] - l_um) <= _MATCH]
        if not keys:
            lengths = sorted({key[1] for key in self._curves if key[0] == device})
            known = f"L = {', '.join(f'{length:g}' for length in lengths)} um" if lengths else "no such device"
            raise TableError(f"{label}: not in the tables ({known})")
        length = keys[0][1]
        vds_grid = sorted({key[2] for key in keys})
        vsb_grid = sorted({key[3] for key in keys})

        parts = []
        for vds, vds_weight in self._bracket(vds_grid, vds_v, "VDS", label):
            for vsb, vsb_weight in self._bracket(vsb_grid, vsb_v, "VSB", label):
                curve = self._curves.get((device, length, vds, vsb))
                if curve is None:
                    raise TableError(f"{label}: no curve at VDS {vds:g} V, VSB {vsb:g} V")
                parts.append((curve, vds_weight * vsb_weight))

        label = f"{device} L={l_um:g} um, VDS {vds_v:g} V, VSB {vsb_v:g} V at corner {self.corner}"
        if len(parts) == 1:
            curve = parts[0][0]
            return Curve(curve.ids, curve.figures, label)

        # Blend at equal current density, over the densities that every neighbour reaches
        common = sorted(set.intersection(*(set(curve.ids) for curve, _ in parts)))
        figures = {key: [] for key in _CURVE_KEYS}
        for density in common:
            for key in _CURVE_KEYS:
                figures[key].append(sum(weight * curve.figures[key][curve.ids.index(density)] for curve, weight in parts))
        return Curve(common, figures, label)


def _lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read: {error.strerror}") from None


def _records(path, columns):
    """(line number, row dict) of a generated CSV file, refusing every form of damage."""
    lines = _lines(path)
    number = 0
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if not any(GENERATOR in line for line in lines[:number]):
        raise TableError(f"{path}:1: no comment naming its generator ({GENERATOR}); it was not written by it")
    if number == len(lines):
        raise TableError(f"{path}: no header line")

    header = [name.strip() for name in lines[number].split(",")]
    missing = [name for name in columns if name not in header]
    extra = [name for name in header if name not in columns]
    if missing:
        raise TableError(f"{path}:{number + 1}: missing column {', '.join(missing)}")
    if extra:
        raise TableError(f"{path}:{number + 1}: extra column {', '.join(extra)}")
    if len(set(header)) != len(header):
        raise TableError(f"{path}:{number + 1}: a column is named twice")

    records = []
    for index in range(number + 1, len(lines)):
        line = lines[index]
        if not line.strip() or line.startswith("#"):
            continue
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise TableError(f"{path}:{index + 1}: {len(fields)} fields, the header has {len(header)}")
        records.append((index + 1, dict(zip(header, (field.strip() for field in fields)))))
    return records


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_NOT_FINITE = re.compile(r"(?i)[-+]?(nan|inf|infinity)")


def _number(path, line, row, name):
    text = row[name]
    if _NOT_FINITE.fullmatch(text) or (_NUMBER.fullmatch(text) and not math.isfinite(float(text))):
        raise TableError(f"{path}:{line}: {name} {text!r} is not finite")
    if not _NUMBER.fullmatch(text):
        raise TableError(f"{path}:{line}: {name} {text!r} is not a number")
    return float(text)


def _read_curves(path):
    points = {}
    seen = {}
    for line, row in _records(path, COLUMNS):
        if not row["device"]:
            raise TableError(f"{path}:{line}: no device name")
        values = {name: _number(path, line, row, name) for name in COLUMNS[1:]}
        if values["id_ua_um"] <= 0:
            raise TableError(f"{path}:{line}: id_ua_um {row['id_ua_um']} is not a positive density")
        key = (row["device"], values["l_um"], values["vds_v"], values["vsb_v"])
        if (*key, values["id_ua_um"]) in seen:
            raise TableError(f"{path}:{line}: repeats the row of line {seen[(*key, values['id_ua_um'])]}")
        seen[(*key, values["id_ua_um"])] = line
        points.setdefault(key, []).append((values["id_ua_um"], line, values))
    if not points:
        raise TableError(f"{path}: no rows")

    curves = {}
    for key, rows in points.items():
        rows.sort(key=lambda item: item[0])
        for (_, _, before), (_, line, after) in zip(rows, rows[1:]):
            if not after["vgs_v"] > before["vgs_v"]:
                raise TableError(f"{path}:{line}: ID is not strictly increasing in VGS "
                                 f"({after['id_ua_um']:g} uA/um at {after['vgs_v']:g} V, "
                                 f"{before['id_ua_um']:g} uA/um at {before['vgs_v']:g} V)")
        label = f"{path}: {key[0]} L={key[1]:g} um, VDS {key[2]:g} V, VSB {key[3]:g} V"
        if len(rows) < 2:
            raise TableError(f"{path}:{rows[0][1]}: {label} has a single point")
        figures = {key: [values[column] for _, _, values in rows] for key, column in zip(_CURVE_KEYS, _CSV_FIGURES)}
        curves[key] = Curve([values["id_ua_um"] for _, _, values in rows], figures, label)
    return curves


def _read_passives(path, corner):
    rows = {}
    for line, row in _records(path, PASSIVE_COLUMNS):
        if not row["corner"]:
            raise TableError(f"{path}:{line}: no corner name")
        if row["corner"] in rows:
            raise TableError(f"{path}:{line}: repeats the row of corner {row['corner']} on line {rows[row['corner']][0]}")
        rows[row["corner"]] = (line, {name: _number(path, line, row, name) for name in PASSIVE_COLUMNS[1:]})
    if corner not in rows:
        raise TableError(f"{path}: no row of corner {corner}")
    return rows[corner][1]


def load(directory, corner):
    directory = Path(directory)
    curves = _read_curves(directory / f"{corner}.csv")
    passives = _read_passives(directory / "passives.csv", corner)
    temp_c = passives.pop("temp_c")
    return CornerTables(corner, curves, passives, temp_c)


# MEASUREMENT
def _curve_grid():
    for device, l_um, vds_list, vsb_list in GRID:
        for vsb in vsb_list:
            for vds in vds_list:
                yield device, l_um, vds, vsb


def _instance(index, device):
    return f"@n.xc{index:02d}.n{device}"


def _deck(corner):
    lines = [f"* Device tables at corner {corner.name}", corner_config.header(corner).rstrip(), ".option seed=1", "",
             "* GATE SWEEP", "Vgs gs 0 0", ""]

    lines.append("* DEVICES")
    saves = []
    for index, (device, l_um, vds, vsb) in enumerate(_curve_grid(), start=1):
        sense = -1 if device.endswith("pmos") else 1
        lines += [
            f"* {device} L {l_um:g} um, VDS {vds:g} V, VSB {vsb:g} V",
            f"Vs{index:02d} s{index:02d} 0 {sense * vsb:g}",
            f"Vd{index:02d} d{index:02d} s{index:02d} {sense * vds:g}",
            f"Eg{index:02d} g{index:02d} s{index:02d} gs 0 {sense}",
            f"Xc{index:02d} d{index:02d} g{index:02d} s{index:02d} 0 {device} w={WIDTH_UM:g}u l={l_um:g}u ng={FINGERS}",
        ]
        saves.append(" ".join(f"{_instance(index, device)}[{figure}]" for figure in FIGURES))

    lines += ["", "* PASSIVES"]
    sources = []
    for resistor in RESISTORS:
        for l_um in RESISTOR_L_UM:
            node = f"{resistor}{l_um:g}"
            sources.append(f"v{node}")
            lines += [f"V{node} {node} 0 {RESISTOR_V:g}",
                      f"X{node} {node} 0 0 {resistor} w={RESISTOR_W_UM:g}u l={l_um:g}u"]
    lines += ["Vcmim cmim 0 dc 0 ac 1", f"Xcmim cmim 0 cap_cmim w={CMIM_SIDE_UM:g}u l={CMIM_SIDE_UM:g}u"]

    lines += ["", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines.append("save " + " ".join(f"i({source})" for source in sources) + " i(vcmim)")
    lines += [f"save {save}" for save in saves]
    lines += ["op", "wrdata resistors.txt " + " ".join(f"i({source})" for source in sources)]
    lines += [f"ac lin 1 {CMIM_FREQ_HZ:g} {CMIM_FREQ_HZ:g}", "let cmim_imag = imag(i(vcmim))", "wrdata cmim.txt cmim_imag"]
    lines.append(f"dc vgs 0 {VGS_STOP_V:g} {VGS_STEP_V:g}")
    lines += [f"wrdata curve{index:02d}.txt {save}" for index, save in enumerate(saves, start=1)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (vector|command)|"
                        r"is not available|unable to open|could not|can't find|not found|singular matrix|"
                        r"undefined parameter|too (few|many) parameters|is not a valid")


def _environment():
    return {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT") or "/opt/pdk", "PDK": KIT}


def run_ngspice(folder, deck_text, deck_name="deck.sp"):
    """Runs one deck in its own folder beside the kit's start-up file; returns the log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = _environment()
    spiceinit = Path(environment["PDK_ROOT"], KIT, "libs.tech/ngspice/.spiceinit")
    try:
        shutil.copy(spiceinit, folder / ".spiceinit")
    except OSError as error:
        raise MeasureError(f"{spiceinit}: cannot copy: {error.strerror}") from None
    (folder / deck_name).write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{folder}/{deck_name}: ngspice ended with status {result.returncode}")
    errors = [line.strip() for line in log.splitlines() if _LOG_ERROR.search(line)]
    if errors:
        raise MeasureError(f"{folder}/{deck_name}: {errors[0]}")
    return log


def read_wrdata(path, names):
    """Columns of a wrdata file written with one scale; the first is the scale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [name.lower() for name in lines[0][1:]]
    wanted = [name.lower() for name in names]
    if header != wanted:
        raise MeasureError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {' '.join(words)!r}") from None
        if len(values) != len(names) + 1 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: garbled row")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    return rows


def sample_curve(sweep, densities=DENSITIES_UA_UM, width_um=WIDTH_UM, label="sweep"):
    """Rows of a gate sweep at the given densities. sweep holds (vgs, *FIGURES) rows in increasing VGS."""
    vgs = [abs(row[0]) for row in sweep]
    ids = [row[1] for row in sweep]
    found = []
    for density in densities:
        target = density * 1e-6 * width_um
        index = next((i for i in range(1, len(ids)) if ids[i] >= target), None)
        if index is None or ids[index - 1] > target or ids[index - 1] <= 0:
            continue
        found.append((density, index))
    if found:
        first, last = found[0][1] - 1, found[-1][1]
        for index in range(first + 1, last + 1):
            if not ids[index] > ids[index - 1]:
                raise MeasureError(f"{label}: drain current falls with VGS at {vgs[index]:.4g} V")

    rows = []
    for density, index in found:
        target = density * 1e-6 * width_um
        low, high = math.log(ids[index - 1]), math.log(ids[index])
        fraction = (math.log(target) - low) / (high - low)
        figure = dict(zip(FIGURES, (a + fraction * (b - a) for a, b in zip(sweep[index - 1][1:], sweep[index][1:]))))
        rows.append({
            "id_ua_um": density,
            "vgs_v": vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]),
            "vth_v": abs(figure["vth"]),
            "vdsat_v": abs(figure["vdss"]),
            "gm_s_um": figure["gm"] / width_um,
            "gmb_s_um": figure["gmb"] / width_um,
            "gds_s_um": figure["gds"] / width_um,
            "cgs_f_um": (figure["cgs"] + figure["cgsol"]) / width_um,
            "cgd_f_um": (figure["cgd"] + figure["cgdol"]) / width_um,
            "cgb_f_um": figure["cgb"] / width_um,
        })
    return rows


def resistor_figures(r_short_ohm, r_long_ohm, resistor, lengths_um=RESISTOR_L_UM, w_um=RESISTOR_W_UM):
    """Sheet resistance and the resistance of both ends together, from two lengths."""
    slope = (r_long_ohm - r_short_ohm) / (lengths_um[1] - lengths_um[0])
    return slope * effective_width_um(resistor, w_um), r_short_ohm - slope * lengths_um[0]


def _measure_corner(corner, folder):
    run_ngspice(folder, _deck(corner))
    folder = Path(folder)

    curves = []
    for index, (device, l_um, vds, vsb) in enumerate(_curve_grid(), start=1):
        names = [f"{_instance(index, device)}[{figure}]" for figure in FIGURES]
        sweep = read_wrdata(folder / f"curve{index:02d}.txt", names)
        label = f"corner {corner.name}: {device} L {l_um:g} um, VDS {vds:g} V, VSB {vsb:g} V"
        rows = sample_curve(sweep, label=label)
        if len(rows) < 2:
            raise MeasureError(f"{label}: the sweep reaches fewer than two densities")
        curves.append(((device, l_um, vds, vsb), rows))

    # The source current of a resistor load is negative
    names = [f"i(v{resistor}{l_um:g})" for resistor in RESISTORS for l_um in RESISTOR_L_UM]
    (row,) = read_wrdata(folder / "resistors.txt", names)
    currents = dict(zip(names, row[1:]))
    passives = {"corner": corner.name, "temp_c": corner.temp}
    for resistor in RESISTORS:
        short, long = (currents[f"i(v{resistor}{l_um:g})"] for l_um in RESISTOR_L_UM)
        if not short < long < 0:
            raise MeasureError(f"corner {corner.name}: {resistor} draws {-short:g} A at {RESISTOR_L_UM[0]:g} um "
                               f"and {-long:g} A at {RESISTOR_L_UM[1]:g} um")
        figures = resistor_figures(-RESISTOR_V / short, -RESISTOR_V / long, resistor)
        passives[f"{resistor}_sheet_ohm"], passives[f"{resistor}_end_ohm"] = figures

    (row,) = read_wrdata(folder / "cmim.txt", ["cmim_imag"])
    capacitance = -row[1] / (2 * math.pi * CMIM_FREQ_HZ)
    if not capacitance > 0:
        raise MeasureError(f"corner {corner.name}: cap_cmim measures {capacitance:g} F")
    passives["cmim_f_um2"] = capacitance / CMIM_SIDE_UM ** 2
    return curves, passives


def _comments(config_path, lines):
    return [f"# Written by {GENERATOR} from {config_path}. Do not edit by hand."] + [f"# {line}" for line in lines]


def _format(value):
    return f"{value:.5g}" if isinstance(value, float) else str(value)


def _write(path, comments, columns, rows):
    out = io.StringIO()
    out.write("\n".join(comments) + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([_format(row[column]) for column in columns])
    Path(path).write_text(out.getvalue())


def measure(config_path, out_dir, jobs=4, work_dir="build/tables"):
    """Measures the tables of every corner of a signoff configuration and writes them into out_dir."""
    if jobs < 1:
        raise MeasureError(f"jobs = {jobs}: at least one ngspice run is needed")
    corner_list = corner_config.load(config_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner.name: pool.submit(_measure_corner, corner, Path(work_dir, corner.name)) for corner in corner_list}
        results = {name: future.result() for name, future in futures.items()}

    for corner in corner_list:
        curves, _ = results[corner.name]
        rows = [{"device": device, "l_um": l_um, "vds_v": vds, "vsb_v": vsb, **row}
                for (device, l_um, vds, vsb), curve in curves for row in curve]
        comments = _comments(config_path, [
            f"Corner {corner.name}: mos_{corner.process}, res_{corner.res}, cap_{corner.cap}, {corner.temp:g} C.",
            f"Devices of W = {WIDTH_UM:g} um in {FINGERS} fingers, figures per um of width. Bulk at 0 V, PMOS mirrored.",
            "VGS, VTH and VDSAT are magnitudes. CGS and CGD include the overlap capacitances.",
        ])
        _write(out_dir / f"{corner.name}.csv", comments, COLUMNS, rows)

    comments = _comments(config_path, [
        f"rhigh and rppd of w = {RESISTOR_W_UM:g} um at l = {RESISTOR_L_UM[0]:g} and {RESISTOR_L_UM[1]:g} um.",
        "The sheet figure refers to the effective width, w - {:g} um for rhigh and w + {:g} um for rppd.".format(
            NARROWING_UM["rhigh"], -NARROWING_UM["rppd"]),
        f"The end figure is both ends together at w = {RESISTOR_W_UM:g} um and scales as 1/w of the drawn width.",
        f"cap_cmim of {CMIM_SIDE_UM:g} x {CMIM_SIDE_UM:g} um at {CMIM_FREQ_HZ / 1e6:g} MHz, per um2 of drawn area.",
    ])
    _write(out_dir / "passives.csv", comments, PASSIVE_COLUMNS, [results[corner.name][1] for corner in corner_list])
    return [corner.name for corner in corner_list]


# SECOND SIMULATION
# A 10 mm device forced to each current by bisection on VGS, built once of 50-finger rows as in the layout
# and the tables, and once of single fingers. The single fingers carry more overlap capacitance per um, so
# they are printed beside the judged build and not judged.
CHECK_DEVICE = "sg13_hv_nmos"
CHECK_L_UM = 0.45
CHECK_BUILDS = {
    "50 fingers": "w=500u l=0.45u ng=50 m=20",
    "single fingers": "w=10u l=0.45u ng=1 m=1000",
}
JUDGED_BUILD = "50 fingers"
CHECK_WIDTH_UM = 10000.0
CHECK_VDS_V = 0.2
CHECK_VSB_V = 1.2
CHECK_CURRENTS_A = (1e-4, 1e-2)
CHECK_GATE_A = 10e-6
BISECTION_TOP_V = 2.5
BISECTION_STEPS = 36

# Agreement demanded of the tables, fixed ahead of the run
CHECK_VGS_LIMIT_V = 0.003
CHECK_CHARGE_LIMIT = 0.03
CHECK_FIGURE_LIMIT = {"gm": 0.03, "gmb": 0.03, "gds": 0.10, "cgs": 0.03, "cgd": 0.03, "cgb": 0.03}
CHECK_VOLTAGE_LIMIT_V = {"vth_v": 0.003, "vdsat_v": 0.003}
_OP_FIGURES = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "vth", "vdss")

_PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def _printed(log, names, where):
    found = {match[1]: float(match[2]) for match in _PRINTED.finditer(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{where}: ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def _bisection_deck(corner, instance):
    lines = [f"* Current-forced VGS of a 10 mm {CHECK_DEVICE} ({instance}) at corner {corner.name}",
             corner_config.header(corner).rstrip(), ".option seed=1", "",
             f"Vs s 0 {CHECK_VSB_V:g}", f"Vd d s {CHECK_VDS_V:g}", "Vg g s 1",
             f"X1 d g s 0 {CHECK_DEVICE} {instance}", "",
             ".control", "set num_threads=1", "set numdgt=10"]
    names = []
    for index, current in enumerate(CHECK_CURRENTS_A, start=1):
        lines += [f"* VGS AT {current * 1e3:g} mA",
                  "let low = 0", f"let high = {BISECTION_TOP_V:g}", "let step = 0",
                  f"while step < {BISECTION_STEPS}",
                  "  let middle = (low + high) / 2",
                  "  alter vg dc = $&middle",
                  "  op",
                  f"  if -i(vd) > {current:g}",
                  "    let high = middle",
                  "  else",
                  "    let low = middle",
                  "  end",
                  "  let step = step + 1",
                  "end",
                  "alter vg dc = $&middle",
                  "op",
                  f"let vgs{index} = v(g) - v(s)",
                  f"let id{index} = -i(vd)",
                  f"print vgs{index}",
                  f"print id{index}"]
        names += [f"vgs{index}", f"id{index}"]
    lines += [f"let {figure}_top = @n.x1.n{CHECK_DEVICE}[{figure}]" for figure in _OP_FIGURES]
    lines += [f"print {figure}_top" for figure in _OP_FIGURES]
    names += [f"{figure}_top" for figure in _OP_FIGURES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def _charge_deck(corner, instance, vgs_start, vgs_end, charge_guess):
    stop = 3 * abs(charge_guess) / CHECK_GATE_A + 50e-9
    lines = [f"* Gate charge of a 10 mm {CHECK_DEVICE} ({instance}) at corner {corner.name}, "
             f"gate driven by {CHECK_GATE_A * 1e6:g} uA",
             corner_config.header(corner).rstrip(), ".option seed=1", "",
             f"Vs s 0 {CHECK_VSB_V:g}", f"Vd d s {CHECK_VDS_V:g}", f"Ig 0 g {CHECK_GATE_A:g}",
             f"X1 d g s 0 {CHECK_DEVICE} {instance}",
             f".ic v(g)={CHECK_VSB_V + vgs_start - 0.02:.6f}", "",
             ".control", "set num_threads=1", "set numdgt=10",
             f"tran 0.1n {stop:.4g} 0 0.1n",
             f"meas tran t_start when v(g)={CHECK_VSB_V + vgs_start:.6f} rise=1",
             f"meas tran t_end when v(g)={CHECK_VSB_V + vgs_end:.6f} rise=1",
             "let t_step = t_end - t_start", "print t_step", ".endc", ".end", ""]
    return "\n".join(lines)


def _check_build(corner, build, curve, folder):
    instance = CHECK_BUILDS[build]
    densities = [current * 1e6 / CHECK_WIDTH_UM for current in CHECK_CURRENTS_A]
    table = [curve.at_current(density) for density in densities]
    table_charge = curve.gate_charge(*densities) * CHECK_WIDTH_UM

    deck, names = _bisection_deck(corner, instance)
    direct = _printed(run_ngspice(Path(folder, "bisection"), deck), names, f"corner {corner.name}, {build}: bisection")
    for index, current in enumerate(CHECK_CURRENTS_A, start=1):
        if abs(direct[f"id{index}"] / current - 1) > 1e-3:
            raise MeasureError(f"corner {corner.name}, {build}: bisection ended at {direct[f'id{index}']:g} A, "
                               f"not {current:g} A")
    vgs = [direct[f"vgs{index}"] for index in range(1, len(CHECK_CURRENTS_A) + 1)]

    log = run_ngspice(Path(folder, "charge"), _charge_deck(corner, instance, vgs[0], vgs[-1], table_charge))
    direct_charge = _printed(log, ["t_step"], f"corner {corner.name}, {build}: gate charge")["t_step"] * CHECK_GATE_A

    top = table[-1]
    figures = [(key, top[key] * CHECK_WIDTH_UM, direct[f"{key}_top"] + direct.get(f"{key}ol_top", 0.0))
               for key in CHECK_FIGURE_LIMIT]
    voltages = [("vth_v", top["vth_v"], abs(direct["vth_top"])), ("vdsat_v", top["vdsat_v"], abs(direct["vdss_top"]))]
    result = {
        "corner": corner.name,
        "build": build,
        "vgs": list(zip((row["vgs_v"] for row in table), vgs)),
        "step": (table[-1]["vgs_v"] - table[0]["vgs_v"], vgs[-1] - vgs[0]),
        "charge": (table_charge, direct_charge),
        "figures": figures,
        "voltages": voltages,
        "overlap_f_um": (direct["cgsol_top"] + direct["cgdol_top"]) / CHECK_WIDTH_UM,
    }
    result["vgs_ok"] = all(abs(table - direct) <= CHECK_VGS_LIMIT_V for table, direct in result["vgs"])
    result["step_ok"] = abs(result["step"][0] - result["step"][1]) <= CHECK_VGS_LIMIT_V
    result["charge_ok"] = abs(table_charge / direct_charge - 1) <= CHECK_CHARGE_LIMIT
    result["figures_ok"] = all(abs(table / direct - 1) <= CHECK_FIGURE_LIMIT[key] for key, table, direct in figures)
    result["voltages_ok"] = all(abs(table - direct) <= CHECK_VOLTAGE_LIMIT_V[key] for key, table, direct in voltages)
    result["ok"] = all(result[key] for key in ("vgs_ok", "step_ok", "charge_ok", "figures_ok", "voltages_ok"))
    return result


def check(config_path, tables_dir, names, builds=tuple(CHECK_BUILDS), jobs=4, work_dir="build/tables_check"):
    """Tables against a direct simulation of a 10 mm device, for the named corners."""
    corner_list = corner_config.load(config_path)
    chosen = [corner_config.find(corner_list, name) for name in names]
    unknown = [build for build in builds if build not in CHECK_BUILDS]
    if unknown:
        raise MeasureError(f"no device build {unknown[0]!r}; there are {', '.join(CHECK_BUILDS)}")
    curves = {corner.name: load(tables_dir, corner.name).mos(CHECK_DEVICE, CHECK_L_UM, CHECK_VDS_V, CHECK_VSB_V)
              for corner in chosen}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(_check_build, corner, build, curves[corner.name],
                               Path(work_dir, corner.name, build.replace(" ", "_")))
                   for corner in chosen for build in builds]
        return [future.result() for future in futures]


def check_passes(results):
    """True when the build that the tables are made of was checked and agrees at every corner."""
    judged = [result for result in results if result["build"] == JUDGED_BUILD]
    return bool(judged) and all(result["ok"] for result in judged)


def check_text(results):
    low, high = (current * 1e3 for current in CHECK_CURRENTS_A)
    lines = [
        f"{CHECK_DEVICE} L {CHECK_L_UM:g} um, W {CHECK_WIDTH_UM / 1e3:g} mm, VDS {CHECK_VDS_V:g} V, "
        f"source at {CHECK_VSB_V:g} V, bulk at 0 V. Tables read at VDS {CHECK_VDS_V:g} V, VSB {CHECK_VSB_V:g} V.",
        "Device builds: " + ", ".join(f"{build} ({instance})" for build, instance in CHECK_BUILDS.items()) + ".",
        f"Direct VGS comes from {BISECTION_STEPS} steps of bisection on VGS with op, aiming at the drain terminal current, the gate charge",
        f"from a transient that drives the gate with {CHECK_GATE_A * 1e6:g} uA, and the other figures from the op at {high:g} mA.",
        f"Limits: {CHECK_VGS_LIMIT_V * 1e3:g} mV on every VGS, on the step, on vth and on vdsat, "
        f"{CHECK_CHARGE_LIMIT * 100:g} % on the gate charge,",
        "and " + ", ".join(f"{limit * 100:g} % on {key}" for key, limit in CHECK_FIGURE_LIMIT.items()) + ".",
        "",
        f"{'corner':<15} {'build':<15} {'figure':<22} {'table':>10} {'direct':>10} {'error':>10}  result",
    ]

    def row(result, figure, table, direct, error, ok):
        lines.append(f"{result['corner']:<15} {result['build']:<15} {figure:<22} {table:>10} {direct:>10} {error:>10}  "
                     f"{'agrees' if ok else 'DISAGREES'}")

    for result in results:
        for current, (table, direct) in zip((low, high), result["vgs"]):
            row(result, f"VGS at {current:g} mA (V)", f"{table:.5f}", f"{direct:.5f}",
                f"{(table - direct) * 1e3:+.2f} mV", abs(table - direct) <= CHECK_VGS_LIMIT_V)
        table, direct = result["step"]
        row(result, "VGS step (mV)", f"{table * 1e3:.2f}", f"{direct * 1e3:.2f}",
            f"{(table - direct) * 1e3:+.2f} mV", result["step_ok"])
        table, direct = result["charge"]
        row(result, "gate charge (pC)", f"{table * 1e12:.4f}", f"{direct * 1e12:.4f}",
            f"{(table / direct - 1) * 100:+.2f} %", result["charge_ok"])
        for key, table, direct in result["figures"]:
            unit, scale = ("mS", 1e3) if key.startswith("g") else ("pF", 1e12)
            row(result, f"{key} at {high:g} mA ({unit})", f"{table * scale:.4g}", f"{direct * scale:.4g}",
                f"{(table / direct - 1) * 100:+.2f} %", abs(table / direct - 1) <= CHECK_FIGURE_LIMIT[key])
        for key, table, direct in result["voltages"]:
            row(result, f"{key[:-2]} at {high:g} mA (V)", f"{table:.5f}", f"{direct:.5f}",
                f"{(table - direct) * 1e3:+.2f} mV", abs(table - direct) <= CHECK_VOLTAGE_LIMIT_V[key])
        lines.append("")

    lines.append(f"{'corner':<15} {'build':<15} {'cgsol + cgdol at ' + format(high, 'g') + ' mA (fF/um)':>38}")
    for result in results:
        lines.append(f"{result['corner']:<15} {result['build']:<15} {result['overlap_f_um'] * 1e15:>38.4f}")
    overlap = {build: [result["overlap_f_um"] for result in results if result["build"] == build] for build in CHECK_BUILDS}
    if all(overlap.values()):
        single, rows = overlap["single fingers"], overlap["50 fingers"]
        least = min(1 - row / one for row, one in zip(rows, single))
        most = max(1 - row / one for row, one in zip(rows, single))
        lines += ["", f"The 50-finger build, which the tables are made of, has {least * 100:.0f} to {most * 100:.0f} % "
                  "less overlap capacitance per um than the single fingers."]
    lines.append("")

    for build in dict.fromkeys(result["build"] for result in results):
        chosen = [result for result in results if result["build"] == build]
        worst_vgs = max(abs(table - direct) for result in chosen for table, direct in result["vgs"])
        worst_step = max(abs(result["step"][0] - result["step"][1]) for result in chosen)
        worst_charge = max(abs(result["charge"][0] / result["charge"][1] - 1) for result in chosen)
        lines.append(f"{build}: worst VGS error {worst_vgs * 1e3:.2f} mV, worst step error {worst_step * 1e3:.2f} mV, "
                     f"worst gate-charge error {worst_charge * 100:.2f} %, "
                     f"{sum(not result['ok'] for result in chosen)} of {len(chosen)} corners outside a limit.")
    lines.append(f"Judged: the {JUDGED_BUILD} build. The single fingers are printed, not judged.")
    lines.append("CHECK PASS" if check_passes(results) else "CHECK FAIL")
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ankpsr.tables")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("measure", help="measure the tables of every corner")
    run.add_argument("config")
    run.add_argument("out_dir")
    run.add_argument("--jobs", type=int, default=4)
    second = commands.add_parser("check", help="tables against a direct simulation")
    second.add_argument("config")
    second.add_argument("tables_dir")
    second.add_argument("corners", nargs="+")
    second.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs takes 1 to 4")

    try:
        if args.command == "measure":
            names = measure(args.config, args.out_dir, args.jobs)
            print(f"tables of {', '.join(names)} written to {args.out_dir}")
            return 0
        results = check(args.config, args.tables_dir, args.corners, jobs=args.jobs)
        print(check_text(results), end="")
        return 0 if check_passes(results) else 1
    except (corner_config.CornerError, TableError, MeasureError) as error:
        print(f"ankpsr: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
