import math
import re
import tomllib

# KIT FIGURES AT 27 C, TYPICAL
RHIGH_SHEET_OHM = 1360.0
RHIGH_NARROWING_UM = 0.08      # 0.04 um in the kit's subcircuit and 0.04 um more in its r3_cmc card
RHIGH_HEAD_OHM_UM = 80.0       # each end, divided by the drawn width
CMIM_DENSITY_F_PER_UM2 = 1.5e-15


class FigureError(ValueError):
    pass


def rhigh_ohm(w_um, l_um, sheet=RHIGH_SHEET_OHM):
    if w_um <= RHIGH_NARROWING_UM or l_um <= 0:
        raise FigureError(f"rhigh of w={w_um} um, l={l_um} um has no body")
    return sheet * l_um / (w_um - RHIGH_NARROWING_UM) + 2 * RHIGH_HEAD_OHM_UM / w_um


def cmim_farad(w_um, l_um, units, density=CMIM_DENSITY_F_PER_UM2):
    if w_um <= 0 or l_um <= 0 or units < 1:
        raise FigureError(f"cap_cmim of w={w_um} um, l={l_um} um, {units} units is empty")
    return density * w_um * l_um * units


def follower_gain(gm, gmb, gds):
    return gm / (gm + gmb + gds)


def follower_floor(gm, gmb, gds):
    """VINT/VIN with the gate held and an ideal current-source load."""
    return gds / (gm + gmb + gds)


def gate_load_farad(cf, cgs, cgd, cgb, gain):
    """CF with the follower's gate capacitance, CGS bootstrapped by the source.

    PSP reports the overlap capacitances apart from cgs and cgd, so the caller adds them in.
    """
    return cf + cgd + cgb + cgs * (1 - gain)


def rc_pole_hz(r_ohm, c_farad):
    if r_ohm <= 0 or c_farad <= 0:
        raise FigureError(f"no pole for R={r_ohm}, C={c_farad}")
    return 1 / (2 * math.pi * r_ohm * c_farad)


def db(ratio):
    if ratio <= 0:
        raise FigureError(f"{ratio} has no level in dB")
    return 20 * math.log10(ratio)


# SIGNOFF SIM OUTPUT
_LINE = re.compile(r"^(?P<bench>[A-Za-z_][\w]*) (?P<corner>[A-Za-z_][\w]*): (?P<body>.+)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def parse_sim(text, bench, corner):
    """Figures that `signoff sim` printed for one bench at one corner."""
    found = None
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match and match["bench"] == bench and match["corner"] == corner:
            if found is not None:
                raise FigureError(f"{bench} at {corner} is printed twice")
            found = match["body"]
    if found is None:
        raise FigureError(f"no line of {bench} at {corner}")

    figures = {}
    for item in found.split(", "):
        name, sep, value = item.partition("=")
        if not sep or not name or not _NUMBER.match(value):
            raise FigureError(f"{bench} at {corner}: cannot read {item!r}")
        if name in figures:
            raise FigureError(f"{bench} at {corner}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"figures missing: {', '.join(missing)}")
    return [figures[name] for name in names]


# SERVO BAND
SERVO_ROW = "filter_servo"


def servo_band(config_text, row=SERVO_ROW):
    """Least and greatest VIN - VINT that the signoff configuration's servo row allows."""
    try:
        config = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as error:
        raise FigureError(f"signoff configuration: {error}") from None
    specs = config.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise FigureError("signoff configuration: spec is not a list of [[spec]] tables")
    rows = [spec for spec in specs if spec.get("name") == row]
    if len(rows) != 1:
        raise FigureError(f"signoff configuration has {len(rows)} rows named {row}")
    low, high = rows[0].get("min"), rows[0].get("max")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (low, high)):
        raise FigureError(f"row {row} needs a numeric min and max")
    if low >= high:
        raise FigureError(f"row {row} has min {low} not below max {high}")
    return float(low), float(high)


def check_servo(figures, band, label):
    """Refuses a record whose servo left VIN - VINT outside the band: its operating point is a wrong solution."""
    (vds,) = need(figures, "vds_v")
    low, high = band
    if not low <= vds <= high:
        raise FigureError(f"{label}: vds_v = {vds} V lies outside {low} to {high} V, "
                          "so the operating point is not the servo's")
    return vds


# CASCODE FILTER AGAINST ITS BENCH
def cascode_filter_hand(sizing, op):
    """Hand values of the filter corner and the follower's floor from the sizing and the operating point."""
    gm, gmb, gds, cgs, cgd, cgb, cgsol, cgdol = need(
        op, "gm_s", "gmb_s", "gds_s", "cgs_f", "cgd_f", "cgb_f", "cgsol_f", "cgdol_f")
    r = rhigh_ohm(sizing.rf.w, sizing.rf.l)
    cf = cmim_farad(sizing.cf.w, sizing.cf.l, sizing.cf.units)
    gain = follower_gain(gm, gmb, gds)
    c = gate_load_farad(cf, cgs + cgsol, cgd + cgdol, cgb, gain)
    return {
        "rf_ohm": r,
        "cf_farad": cf,
        "gate_farad": c,
        "rf_pole_hz": rc_pole_hz(r, c),
        "vint_vin_10_db": db(follower_floor(gm, gmb, gds)),
    }


# Ratio for a pole, difference for a level; each well inside a factor of 2 (6 dB).
TOLERANCE = {"rf_pole_hz": ("ratio", 0.15), "vint_vin_10_db": ("db", 1.0)}


def compare(hand, simulated, tolerance=TOLERANCE):
    rows = []
    for name, (kind, limit) in tolerance.items():
        if name not in hand:
            raise FigureError(f"no hand value of {name}")
        (sim,) = need(simulated, name)
        if kind == "ratio":
            if sim <= 0:
                raise FigureError(f"{name} = {sim} is not a frequency")
            error = abs(sim / hand[name] - 1)
        else:
            error = abs(sim - hand[name])
        rows.append({"figure": name, "hand": hand[name], "sim": sim, "error": error,
                     "kind": kind, "limit": limit, "ok": error <= limit})
    return rows
