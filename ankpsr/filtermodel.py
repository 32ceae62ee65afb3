import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners as corner_config
from . import handcalc
from .network import db, wrap_degrees
from .network import phase_deg as degrees
from . import tables as device_tables
from .sizing import load_cascode_filter

BENCH = "filter_sweep"
CURVES = ("vint_vin", "vg_vbst")
FREQUENCIES_HZ = (10, 22, 46, 100, 215, 464, 1000, 2150, 4640, 10_000, 21_500, 46_400,
                  100_000, 215_000, 464_000, 1_000_000, 2_150_000, 4_640_000, 10_000_000)
OPERATING_FIGURES = ("vbst_v", "vds_v")
VIN_V, VDS_V, ID_A = 1.5, 0.1, 0.01                     # MN_CASC in the bench
TOLERANCE_DB = 1.0
COMMAND = "ankpsr model --compare-cell"


class ModelError(handcalc.FigureError):
    pass


# SMALL-SIGNAL MODEL
def cell_response(freq_hz, gm, gmb, gds, cgs, cgd, cgb, rf_ohm, cf_farad, csb=0.0):
    """VINT/VIN with VBST held and VG/VBST with VIN held, both complex, for an ideal current-source load."""
    if rf_ohm <= 0 or cf_farad <= 0:
        raise ModelError(f"no filter with RF = {rf_ohm} Ohm and CF = {cf_farad} F")
    s = 2j * math.pi * freq_hz
    g = 1 / rf_ohm

    # Nodal equations in (vg, vint)
    a11 = g + s * (cf_farad + cgd + cgs + cgb)
    a12 = -s * cgs
    a21 = gm + s * cgs
    a22 = -(gm + gmb + gds + s * (cgs + csb))
    det = a11 * a22 - a12 * a21
    if det == 0:
        raise ModelError(f"the nodal equations are singular at {freq_hz:g} Hz")

    # VIN drive: VG is reached through CGD, VINT through gds
    b1, b2 = s * cgd, -gds
    vint_vin = (a11 * b2 - a21 * b1) / det

    # VBST drive: only VG is fed
    vg_vbst = g * a22 / det
    return vint_vin, vg_vbst


# INPUTS FROM THE DEVICE TABLES
def cell_inputs(tables, sizing, vin=VIN_V, vds=VDS_V, id_a=ID_A):
    """Model inputs of cascode_filter at one corner, from its tables and the cell's sizing."""
    device = sizing.mn_casc
    width = device.w_total
    vsb = round(vin - vds, 9)
    curve = tables.mos(device.model, device.l, vds, vsb)
    point = curve.at_current(id_a * 1e6 / width)
    inputs = {key: point[key] * width for key in ("gm", "gmb", "gds", "cgs", "cgd", "cgb")}

    rf, cf = sizing.rf, sizing.cf
    try:
        inputs["rf_ohm"] = device_tables.resistor_ohm(tables, rf.model, rf.w, rf.l)
    except device_tables.TableError as error:
        raise ModelError(str(error)) from None
    inputs["cf_farad"] = device_tables.cmim_farad(tables, cf.w, cf.l, cf.units)
    inputs.update(vgs_v=point["vgs_v"], vth_v=point["vth_v"], vdsat_v=point["vdsat_v"])
    return inputs


def model_point(inputs, freq_hz, csb=0.0):
    keys = ("gm", "gmb", "gds", "cgs", "cgd", "cgb", "rf_ohm", "cf_farad")
    vint_vin, vg_vbst = cell_response(freq_hz, *(inputs[key] for key in keys), csb=csb)
    return {"vint_vin": vint_vin, "vg_vbst": vg_vbst}


# RECORD OF THE SWEEP BENCH
_LINE = re.compile(rf"^{BENCH} (?P<corner>[A-Za-z_]\w*)(?P<at>(?: [A-Za-z_]\w*=\S+)*): (?P<body>.*)$")
_NAME = re.compile(rf"^(?P<curve>{'|'.join(CURVES)})_(?P<unit>db|deg)_f(?P<freq>\d+)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass
class CornerSweep:
    corner: str
    vds_v: list = field(default_factory=list)              # one for each run of the bench
    figures: dict = field(default_factory=dict)            # (curve, unit, freq_hz) -> value

    def point(self, curve, freq_hz):
        return self.figures[(curve, "db", freq_hz)], self.figures[(curve, "deg", freq_hz)]


def parse_sweep(text, corners, band):
    """Figures of every corner's runs of the sweep bench, refusing a record that is incomplete or damaged."""
    low, high = band
    sweeps = {name: CornerSweep(name) for name in corners}
    seen_lines = {}
    seen_corners = set()
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line.startswith(f"{BENCH} "):
            continue
        match = _LINE.match(line)
        if not match:
            raise ModelError(f"line {number}: cannot read {line[:60]!r}")
        corner, label = match["corner"], f"{BENCH} {match['corner']}{match['at']}"
        if corner not in sweeps:
            raise ModelError(f"line {number}: {corner} is not a corner of the configuration")
        if label in seen_lines:
            raise ModelError(f"line {number}: {label} is printed twice (first on line {seen_lines[label]})")
        seen_lines[label] = number
        seen_corners.add(corner)

        sweep = sweeps[corner]
        names = set()
        for item in match["body"].split(", "):
            name, sep, value = item.partition("=")
            if not sep or not name or not _NUMBER.match(value):
                raise ModelError(f"line {number}, {label}: cannot read {item!r}")
            if name in names:
                raise ModelError(f"line {number}, {label}: {name} is printed twice")
            names.add(name)
            value = float(value)

            if name in OPERATING_FIGURES:
                if name == "vds_v":
                    if not low <= value <= high:
                        raise ModelError(f"line {number}, {label}: vds_v = {value:g} V lies outside {low:g} to "
                                         f"{high:g} V, so the operating point is not the servo's")
                    sweep.vds_v.append(value)
                continue
            found = _NAME.match(name)
            if not found:
                raise ModelError(f"line {number}, {label}: {name} is not a figure of the sweep")
            freq = int(found["freq"])
            if freq not in FREQUENCIES_HZ:
                raise ModelError(f"line {number}, {label}: {name} is at {freq} Hz, not a frequency of the sweep")
            key = (found["curve"], found["unit"], freq)
            if key in sweep.figures:
                raise ModelError(f"line {number}, {label}: {name} was already printed for {corner}")
            sweep.figures[key] = value
        if "vds_v" not in names:
            raise ModelError(f"line {number}, {label}: no vds_v, so the operating point is unknown")

    for name, sweep in sweeps.items():
        if name not in seen_corners:
            raise ModelError(f"no line of {BENCH} at {name}")
        missing = [f"{curve}_{unit}_f{freq}" for curve in CURVES for freq in FREQUENCIES_HZ
                   for unit in ("db", "deg") if (curve, unit, freq) not in sweep.figures]
        if missing:
            shown = ", ".join(missing[:4]) + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
            raise ModelError(f"{BENCH} at {name}: no {shown}")
    return sweeps


# COMPARISON
@dataclass(frozen=True)
class Point:
    corner: str
    curve: str
    freq_hz: int
    model_db: float
    sim_db: float
    model_deg: float
    sim_deg: float

    @property
    def error_db(self):
        return self.model_db - self.sim_db

    @property
    def phase_deg(self):
        return wrap_degrees(self.model_deg - self.sim_deg)


@dataclass
class Report:
    record: str | None               # path of the record, for the command line at the top
    tables_dir: str
    tolerance_db: float
    corners: list
    inputs: dict                     # corner -> model inputs
    vds_v: dict                      # corner -> VIN - VINT of each run
    points: list

    def misses(self, corner=None):
        return [point for point in self.points if abs(point.error_db) > self.tolerance_db
                and (corner is None or point.corner == corner)]

    def _chosen(self, corner):
        chosen = [point for point in self.points if corner is None or point.corner == corner]
        if not chosen:
            raise ModelError(f"no point to judge{' at ' + corner if corner else ''}")
        return chosen

    def worst(self, corner=None):
        return max(self._chosen(corner), key=lambda point: abs(point.error_db))

    def worst_phase(self, corner=None):
        return max(self._chosen(corner), key=lambda point: abs(point.phase_deg))

    @property
    def agrees(self):
        return not self.misses()


def judge(sweeps, inputs, tolerance_db=TOLERANCE_DB, record=None, tables_dir="tables"):
    """Model against the record at every corner and frequency."""
    if not tolerance_db > 0:
        raise ModelError(f"tolerance of {tolerance_db} dB is not positive")
    points = []
    for corner, sweep in sweeps.items():
        if corner not in inputs:
            raise ModelError(f"no model inputs at {corner}")
        for curve in CURVES:
            for freq in FREQUENCIES_HZ:
                value = model_point(inputs[corner], freq)[curve]
                sim_db, sim_deg = sweep.point(curve, freq)
                points.append(Point(corner, curve, freq, db(value), sim_db, degrees(value), sim_deg))
    return Report(record, str(tables_dir), tolerance_db, list(sweeps), dict(inputs),
                  {corner: list(sweep.vds_v) for corner, sweep in sweeps.items()}, points)


def compare(sweep_text, tables_dir, sizing, tolerance_db=TOLERANCE_DB, *, record=None,
            config="signoff/ldo_cascode.toml", load=None):
    """Model of every corner, from its device tables, against the record of the sweep bench."""
    try:
        config_text = Path(config).read_text()
    except OSError as error:
        raise ModelError(f"{config}: cannot read: {error.strerror}") from None
    band = handcalc.servo_band(config_text)
    try:
        names = [corner.name for corner in corner_config.load(config)]
    except corner_config.CornerError as error:
        raise ModelError(str(error)) from None
    sweeps = parse_sweep(sweep_text, names, band)

    load = load or device_tables.load
    inputs = {}
    for name in names:
        try:
            inputs[name] = cell_inputs(load(tables_dir, name), sizing)
        except device_tables.TableError as error:
            raise ModelError(f"tables of {name}: {error}") from None
    return judge(sweeps, inputs, tolerance_db, record, tables_dir)


def compare_cell(record, tables_dir="tables", sizing="layout/cascode_filter.toml", config="signoff/ldo_cascode.toml"):
    """Comparison of one record file with the model, for the command line."""
    try:
        text = Path(record).read_text()
    except OSError as error:
        raise ModelError(f"{record}: cannot read: {error.strerror}") from None
    return compare(text, tables_dir, load_cascode_filter(sizing), record=str(record), config=config)


# REPORT
def _freq(freq_hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if freq_hz >= scale:
            return f"{freq_hz / scale:g} {unit}"
    return f"{freq_hz:g} Hz"


def report_text(report):
    # Without the record's path the caller writes the command line, as make model-runs does
    lines = []
    if report.record:
        command = f"{COMMAND} {report.record}"
        if report.tables_dir != "tables":
            command += f" --tables-dir {report.tables_dir}"
        lines.append(f"# {command}")
    lines += [f"cascode_filter small-signal model against bench {BENCH}, {len(report.corners)} corners, "
             f"{len(FREQUENCIES_HZ)} frequencies from {_freq(FREQUENCIES_HZ[0])} to {_freq(FREQUENCIES_HZ[-1])}",
             f"Magnitude tolerance: {report.tolerance_db:.1f} dB at every point. Phase differences are printed and not judged.",
             f"Model: two nodes (VG, VINT), ideal current-source load, no CSB. MN_CASC at {ID_A * 1e3:g} mA, "
             f"VDS {VDS_V:g} V, VSB {VIN_V - VDS_V:g} V,",
             f"from the device tables in {report.tables_dir}/ (CGS and CGD with their overlaps). RF and CF from the passive tables.",
             ""]

    lines.append("MODEL INPUTS")
    lines.append(f"{'corner':<18} {'bench VDS (V)':>13} {'gm (mS)':>8} {'gmb (mS)':>8} {'gds (mS)':>8} "
                 f"{'cgs (pF)':>8} {'cgd (pF)':>8} {'cgb (pF)':>8} {'RF (kOhm)':>9} {'CF (pF)':>8}")
    for corner in report.corners:
        values = report.inputs[corner]
        vds = report.vds_v[corner]
        lines.append(f"{corner:<18} {min(vds):>13.5g} " + " ".join(
            f"{values[key] * 1e3:>8.2f}" for key in ("gm", "gmb", "gds")) + " " + " ".join(
            f"{values[key] * 1e12:>8.3f}" for key in ("cgs", "cgd", "cgb")) +
            f" {values['rf_ohm'] / 1e3:>9.1f} {values['cf_farad'] * 1e12:>8.2f}")
    lines.append("")

    lines.append("SUMMARY")
    lines.append(f"{'corner':<18} {'points':>6} {'misses':>6} {'worst error':>12}  {'at':<22} {'worst phase':>12}  at")
    for corner in report.corners:
        worst, phase = report.worst(corner), report.worst_phase(corner)
        lines.append(f"{corner:<18} {2 * len(FREQUENCIES_HZ):>6} {len(report.misses(corner)):>6} "
                     f"{worst.error_db:>+9.2f} dB  {worst.curve + ' ' + _freq(worst.freq_hz):<22} "
                     f"{phase.phase_deg:>+8.2f} deg  {phase.curve} {_freq(phase.freq_hz)}")
    worst = report.worst()
    lines.append(f"All corners: {len(report.misses())} of {len(report.points)} points outside {report.tolerance_db:.1f} dB; "
                 f"worst error {worst.error_db:+.2f} dB ({worst.corner}, {worst.curve}, {_freq(worst.freq_hz)}).")
    lines.append("")

    lines.append("MISSES")
    header = (f"{'corner':<18} {'curve':<9} {'frequency':>10} {'model (dB)':>11} {'simulated':>10} {'error (dB)':>10}")
    if report.misses():
        lines.append(header)
        for point in report.misses():
            lines.append(f"{point.corner:<18} {point.curve:<9} {_freq(point.freq_hz):>10} {point.model_db:>11.3f} "
                         f"{point.sim_db:>10.3f} {point.error_db:>+10.3f}")
    else:
        lines.append("none")
    lines.append("")

    lines.append("EVERY POINT")
    lines.append(f"{'corner':<18} {'curve':<9} {'frequency':>10} {'model (dB)':>11} {'simulated':>10} {'error (dB)':>10} "
                 f"{'model (deg)':>11} {'simulated':>10} {'phase (deg)':>11}  result")
    for point in report.points:
        miss = abs(point.error_db) > report.tolerance_db
        lines.append(f"{point.corner:<18} {point.curve:<9} {_freq(point.freq_hz):>10} {point.model_db:>11.3f} "
                     f"{point.sim_db:>10.3f} {point.error_db:>+10.3f} {point.model_deg:>11.2f} {point.sim_deg:>10.2f} "
                     f"{point.phase_deg:>+11.2f}  {'MISS' if miss else 'agrees'}")
    lines.append("")
    lines.append("MODEL AGREES" if report.agrees else "MODEL MISSES")
    return "\n".join(lines) + "\n"
