import math

import pytest

from ankpsr import filtermodel as m
from ankpsr.sizing import load_cascode_filter

# Made-up inputs, near those of MN_CASC at 10 mA
TT = dict(gm=0.165, gmb=0.024, gds=0.028, cgs=12e-12, cgd=4.3e-12, cgb=1.4e-12, rf_ohm=227e3, cf_farad=69.4e-12)
SS_COLD = dict(gm=0.150, gmb=0.020, gds=0.018, cgs=13e-12, cgd=4.0e-12, cgb=1.5e-12, rf_ohm=330e3, cf_farad=76.3e-12)
INPUTS = {"tt": TT, "ss_cold": SS_COLD}
CORNERS = ["tt", "ss_cold"]
BAND = (0.095, 0.105)
RECORD = "tests/cases/filtermodel_sweep.txt"
CONFIG = "tests/cases/filtermodel_config.toml"


def response(freq, inputs=TT, csb=0.0):
    return m.model_point(inputs, freq, csb=csb)


def record():
    return open(RECORD).read()


def replace_item(text, name, value):
    """The record with one figure's printed value changed."""
    start = text.index(f" {name}=") + len(name) + 2
    end = text.index(",", start) if "," in text[start:text.index("\n", start)] else text.index("\n", start)
    return text[:start] + value + text[end:]


# MODEL AGAINST HAND VALUES
def test_floor_is_drain_path():
    floor = TT["gds"] / (TT["gm"] + TT["gmb"] + TT["gds"])
    value = response(1e-3)["vint_vin"]
    assert abs(value) == pytest.approx(floor, rel=1e-6)
    assert abs(m.degrees(value)) < 1e-3


def test_gate_pole_with_bootstrapped_cgs():
    gain = TT["gm"] / (TT["gm"] + TT["gmb"] + TT["gds"])
    gate = TT["cf_farad"] + TT["cgd"] + TT["cgb"] + TT["cgs"] * (1 - gain)
    pole = 1 / (2 * math.pi * TT["rf_ohm"] * gate)
    assert pole == pytest.approx(8991, rel=1e-3)

    # -3 dB and -45 degrees at the pole; CGS in full instead of CGS (1 - gain) would read -3.5 dB
    at_pole = response(pole)["vg_vbst"]
    assert m.db(at_pole) == pytest.approx(-3.0103, abs=0.01)
    assert m.degrees(at_pole) == pytest.approx(-45.0, abs=0.2)
    assert m.db(response(10 * pole)["vg_vbst"]) == pytest.approx(-20.04, abs=0.02)
    assert m.db(response(1.0)["vg_vbst"]) == pytest.approx(0.0, abs=1e-4)


def test_plateau_above_the_gate_pole():
    # Far above RF CF, VG is a capacitive divider: vg = (cgd vin + cgs vint) / C, with C all of VG's capacitance
    total = TT["cf_farad"] + TT["cgd"] + TT["cgs"] + TT["cgb"]
    gsum = TT["gm"] + TT["gmb"] + TT["gds"]
    plateau = (TT["gds"] + TT["gm"] * TT["cgd"] / total) / (gsum - TT["gm"] * TT["cgs"] / total)
    assert abs(response(1e6)["vint_vin"]) == pytest.approx(plateau, rel=1e-3)
    assert abs(response(10.0)["vint_vin"]) < abs(response(1e6)["vint_vin"])


def test_csb_loads_vint():
    assert response(1e6, csb=1e-9)["vint_vin"] != response(1e6)["vint_vin"]
    assert abs(response(1e6, csb=1e-9)["vint_vin"]) < abs(response(1e6)["vint_vin"])
    assert response(1e6, csb=1e-9)["vg_vbst"] != response(1e6)["vg_vbst"]


def test_no_filter():
    with pytest.raises(m.ModelError, match="no filter"):
        m.cell_response(1e3, 0.1, 0.02, 0.03, 1e-12, 1e-12, 1e-12, 0.0, 70e-12)


def test_wrap_degrees():
    from ankpsr.network import wrap_degrees
    assert wrap_degrees(-190.0) == pytest.approx(170.0)
    assert wrap_degrees(190.0) == pytest.approx(-170.0)
    assert wrap_degrees(-45.0) == pytest.approx(-45.0)


# INPUTS FROM THE TABLES
class FakeCurve:
    def __init__(self, calls):
        self.calls = calls

    def at_current(self, id_ua_um):
        self.calls.append(("at_current", id_ua_um))
        return dict(vgs_v=0.95, vth_v=0.87, vdsat_v=0.137, gm=1.4e-5, gmb=2.0e-6, gds=2.3e-6,
                    cgs=1.0e-15, cgd=0.35e-15, cgb=0.12e-15)


class FakeTables:
    def __init__(self, calls=None):
        self.calls = [] if calls is None else calls

    def mos(self, device, l_um, vds_v, vsb_v):
        self.calls.append(("mos", device, l_um, vds_v, vsb_v))
        return FakeCurve(self.calls)

    def passive(self, name):
        return {"rhigh_sheet_ohm": 1360.0, "rhigh_end_ohm": 320.0, "cmim_f_um2": 1.5e-15}[name]


def test_cell_inputs_from_tables():
    tables = FakeTables()
    inputs = m.cell_inputs(tables, load_cascode_filter("layout/cascode_filter.toml"))
    mos, current = tables.calls
    assert mos == ("mos", "sg13_hv_nmos", 0.45, 0.1, 1.4)
    assert current[1] == pytest.approx(10e3 / 12000, rel=1e-12)     # 10 mA over 12 mm, in uA/um
    assert inputs["gm"] == pytest.approx(0.168, rel=1e-9)
    assert inputs["cgs"] == pytest.approx(12e-12, rel=1e-9)
    assert inputs["rf_ohm"] == pytest.approx(1360 * 70 / 0.42 + 320, rel=1e-9)
    assert inputs["cf_farad"] == pytest.approx(69.36e-12, rel=1e-9)


# RECORD
def test_parse_case_record():
    sweeps = m.parse_sweep(record(), CORNERS, BAND)
    assert list(sweeps) == CORNERS
    assert sweeps["tt"].vds_v == [0.099991] * 4
    assert sweeps["ss_cold"].point("vg_vbst", 1000) == (-0.13109, -9.9294)
    assert len(sweeps["tt"].figures) == 4 * len(m.FREQUENCIES_HZ)


def _line(text, label):
    return next(line for line in text.splitlines() if line.startswith(label + ":"))


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if " ss_cold " not in line), "no line of filter_sweep at ss_cold"),
    (lambda text: text.replace(_line(text, "filter_sweep ss_cold part=3.0") + "\n", ""), "ss_cold: no vg_vbst_db_f10"),
    (lambda text: replace_item(text, "vint_vin_db_f100", "-17.7.8"), "cannot read 'vint_vin_db_f100=-17.7.8'"),
    (lambda text: replace_item(text, "vint_vin_db_f100", "none"), "cannot read"),
    (lambda text: text.replace(_line(text, "filter_sweep tt part=2.0"),
                               "filter_sweep tt part=2.0: ngspice: ERROR: fatal error in ngspice"), "cannot read"),
    (lambda text: text.replace("filter_sweep tt part=1.0:", "filter_sweep tt part=1.0;"), "cannot read"),
    (lambda text: text + _line(text, "filter_sweep tt part=4.0") + "\n", "tt part=4.0 is printed twice"),
    (lambda text: text.replace("vint_vin_db_f22=", "vint_vin_db_f10=", 1), "vint_vin_db_f10 is printed twice"),
    (lambda text: text + "filter_sweep tt part=9.0: vds_v=0.1, vg_vbst_db_f10=0\n", "already printed for tt"),
    (lambda text: text.replace("filter_sweep ss_cold", "filter_sweep ff_hot"), "ff_hot is not a corner"),
    (lambda text: text.replace("vint_vin_db_f22=", "vint_vin_db_f21="), "21 Hz, not a frequency"),
    (lambda text: text.replace("vint_vin_db_f22=", "vint_vin_dB_f22="), "not a figure of the sweep"),
    (lambda text: text.replace("vds_v=0.099991, ", "", 1), "no vds_v"),
    (lambda text: "", "no line of filter_sweep at tt"),
])
def test_parse_refuses(change, message):
    with pytest.raises(m.ModelError, match=message.replace("(", r"\(")):
        m.parse_sweep(change(record()), CORNERS, BAND)


@pytest.mark.parametrize("vds", ["0.095", "0.105", "0.1"])
def test_servo_band_inside(vds):
    sweeps = m.parse_sweep(record().replace("vds_v=0.10009", f"vds_v={vds}", 1), CORNERS, BAND)
    assert float(vds) in sweeps["ss_cold"].vds_v


@pytest.mark.parametrize("vds", ["0.0949", "0.1051", "0.88"])
def test_servo_band_just_past(vds):
    with pytest.raises(m.ModelError, match=f"vds_v = {vds} V lies outside 0.095 to 0.105 V"):
        m.parse_sweep(record().replace("vds_v=0.10009", f"vds_v={vds}", 1), CORNERS, BAND)


# TOLERANCE AND WORST
def _judge(text):
    return m.judge(m.parse_sweep(text, CORNERS, BAND), INPUTS)


def test_case_record_agrees():
    report = _judge(record())
    assert report.agrees
    assert len(report.points) == 2 * 2 * len(m.FREQUENCIES_HZ)
    assert abs(report.worst().error_db) < 1e-3
    assert abs(report.worst_phase().phase_deg) < 1e-2


def _shifted(name, shift):
    text = record()
    value = float(text.split(f" {name}=")[1].split(",")[0].split("\n")[0])
    return replace_item(text, name, f"{value + shift:.6g}")


@pytest.mark.parametrize("shift", [0.99, -0.99])
def test_just_inside_tolerance(shift):
    report = _judge(_shifted("vg_vbst_db_f10000", shift))
    assert report.agrees
    assert report.worst().freq_hz == 10_000
    assert report.worst().error_db == pytest.approx(-shift, abs=1e-3)


@pytest.mark.parametrize("shift", [1.01, -1.01])
def test_just_past_tolerance(shift):
    report = _judge(_shifted("vg_vbst_db_f10000", shift))
    assert not report.agrees
    [miss] = report.misses()
    assert (miss.corner, miss.curve, miss.freq_hz) == ("tt", "vg_vbst", 10_000)
    assert miss.error_db == pytest.approx(-shift, abs=1e-3)
    assert report.misses("ss_cold") == []


def test_phase_is_not_judged():
    report = _judge(replace_item(record(), "vint_vin_deg_f1000", "40"))
    assert report.agrees
    assert report.worst_phase().phase_deg == pytest.approx(2.7649 - 40, abs=0.01)


def _point(corner, error, phase=0.0):
    return m.Point(corner, "vint_vin", 100, -17.0 + error, -17.0, phase, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors(order):
    points = [_point("tt", 0.5, phase=-30.0), _point("tt", -0.8, phase=10.0), _point("ss_cold", 0.7, phase=20.0)][::order]
    report = m.Report(None, "tables", 1.0, CORNERS, {}, {}, points)
    assert report.worst().error_db == pytest.approx(-0.8)
    assert report.worst("ss_cold").error_db == pytest.approx(0.7)
    assert report.worst_phase().phase_deg == pytest.approx(-30.0)
    assert report.worst_phase("ss_cold").phase_deg == pytest.approx(20.0)


def test_phase_difference_wraps():
    assert m.Point("tt", "vg_vbst", 100, 0.0, 0.0, 179.0, -179.0).phase_deg == pytest.approx(-2.0)


# WHOLE COMPARISON
def _load(directory, corner):
    assert directory == "made_up_tables"
    return FakeTables()


def test_compare_reads_config_and_tables():
    sizing = load_cascode_filter("layout/cascode_filter.toml")
    report = m.compare(record(), "made_up_tables", sizing, record=RECORD, config=CONFIG, load=_load)
    assert report.corners == CORNERS
    assert report.tolerance_db == 1.0
    assert report.inputs["tt"]["gm"] == pytest.approx(0.168)
    # The fake tables give one device at both corners, so ss_cold misses and tt does not
    assert report.misses("ss_cold") and not report.misses("tt")


def test_compare_refuses_missing_configuration(tmp_path):
    sizing = load_cascode_filter("layout/cascode_filter.toml")
    with pytest.raises(m.ModelError, match="cannot read"):
        m.compare(record(), "made_up_tables", sizing, config=tmp_path / "none.toml", load=_load)


def test_compare_refuses_corner_missing_from_record():
    sizing = load_cascode_filter("layout/cascode_filter.toml")
    text = "\n".join(line for line in record().splitlines() if " tt " not in line)
    with pytest.raises(m.ModelError, match="no line of filter_sweep at tt"):
        m.compare(text, "made_up_tables", sizing, config=CONFIG, load=_load)


def test_report_text():
    report = _judge(_shifted("vg_vbst_db_f10000", 1.01))
    report.record = RECORD
    text = m.report_text(report)
    lines = text.splitlines()
    assert lines[0] == f"# ankpsr model --compare-cell {RECORD}"
    assert "Magnitude tolerance: 1.0 dB" in text
    misses = lines[lines.index("MISSES") + 2]
    assert misses.split()[:4] == ["tt", "vg_vbst", "10", "kHz"]
    assert "All corners: 1 of 76 points outside 1.0 dB" in text
    assert lines[-1] == "MODEL MISSES"
    assert m.report_text(_judge(record())).splitlines()[-1] == "MODEL AGREES"


def test_report_text_leaves_command_to_caller():
    text = m.report_text(_judge(record()))
    assert text.startswith("cascode_filter small-signal model against bench filter_sweep, 2 corners")
    report = _judge(record())
    report.record, report.tables_dir = RECORD, "other_tables"
    assert m.report_text(report).splitlines()[0] == f"# ankpsr model --compare-cell {RECORD} --tables-dir other_tables"


def test_compare_cell_refuses_missing_record(tmp_path):
    with pytest.raises(m.ModelError, match="none.txt: cannot read"):
        m.compare_cell(tmp_path / "none.txt", config=CONFIG)


def test_worst_of_nothing():
    report = m.Report(None, "tables", 1.0, CORNERS, {}, {}, [_point("tt", 0.2)])
    with pytest.raises(m.ModelError, match="no point to judge at ss_cold"):
        report.worst("ss_cold")
