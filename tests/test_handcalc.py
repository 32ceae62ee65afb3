import math

import pytest

from ankpsr import handcalc as h
from ankpsr.cli import main
from ankpsr.sizing import load_cascode_filter

OP = ("filter_op tt: vbst_v=2.34, id_a=0.01, gm_s=0.1653, gmb_s=0.024083, gds_s=0.027763, "
      "cgs_f=8.4353e-12, cgd_f=8.1918e-13, cgb_f=1.4105e-12, cgsol_f=3.4792e-12, "
      "cgdol_f=3.4667e-12, vdss_v=0.13689, vds_v=0.1, vg_v=2.34")


# FORMULAS AGAINST HAND VALUES
def test_article_corner():
    # 700 kOhm and 70 pF of the supply-ripple article give 3.25 kHz, which it rounds to 3 kHz
    assert h.rc_pole_hz(700e3, 70e-12) == pytest.approx(3248.06, abs=0.01)


def test_rc_pole():
    assert h.rc_pole_hz(1e5, 1e-9) == pytest.approx(1e6 / (2 * math.pi * 100), rel=1e-12)


def test_rhigh():
    # 1360 * 70 / 0.42 + 2 * 80 / 0.5
    assert h.rhigh_ohm(0.5, 70.0) == pytest.approx(226666.67 + 320.0, rel=1e-6)


def test_rhigh_no_body():
    assert h.rhigh_ohm(0.081, 1.0) > 0
    with pytest.raises(h.FigureError):
        h.rhigh_ohm(0.08, 1.0)


def test_cmim():
    assert h.cmim_farad(68.0, 68.0, 10) == pytest.approx(69.36e-12, rel=1e-9)
    with pytest.raises(h.FigureError):
        h.cmim_farad(68.0, 68.0, 0)


def test_follower():
    assert h.follower_floor(0.1, 0.02, 0.03) == pytest.approx(0.2)
    assert h.follower_gain(0.1, 0.02, 0.03) == pytest.approx(2 / 3)


def test_gate_load_bootstraps_cgs_only():
    assert h.gate_load_farad(10e-12, 4e-12, 1e-12, 0.5e-12, 0.75) == pytest.approx(12.5e-12)


def test_db():
    assert h.db(0.1) == pytest.approx(-20.0)
    with pytest.raises(h.FigureError):
        h.db(0.0)


# SIM OUTPUT
def test_parse():
    figures = h.parse_sim("noise\n" + OP + "\nNot a sign-off.\n", "filter_op", "tt")
    assert figures["gm_s"] == pytest.approx(0.1653)
    assert figures["cgdol_f"] == pytest.approx(3.4667e-12)


@pytest.mark.parametrize("text, message", [
    ("", "no line"),
    (OP.replace("filter_op tt", "filter_op ss_cold"), "no line"),
    (OP + "\n" + OP, "twice"),
    (OP.replace("gm_s=0.1653", "gm_s=none"), "cannot read"),
    (OP.replace("gm_s=0.1653", "gm_s=0.1653V"), "cannot read"),
    (OP.replace("gm_s=0.1653", "gm_s"), "cannot read"),
    (OP + ", gm_s=1", "twice"),
])
def test_parse_rejects(text, message):
    with pytest.raises(h.FigureError, match=message):
        h.parse_sim(text, "filter_op", "tt")


def test_hand_needs_every_figure():
    op = h.parse_sim(OP.replace(", cgdol_f=3.4667e-12", ""), "filter_op", "tt")
    with pytest.raises(h.FigureError, match="cgdol_f"):
        h.cascode_filter_hand(load_cascode_filter("layout/cascode_filter.toml"), op)


# COMPARISON LIMITS
def test_compare_just_inside_and_past():
    hand = {"rf_pole_hz": 10000.0, "vint_vin_10_db": -18.0}
    inside = h.compare(hand, {"rf_pole_hz": 11490.0, "vint_vin_10_db": -17.01})
    assert all(row["ok"] for row in inside)
    high = h.compare(hand, {"rf_pole_hz": 11510.0, "vint_vin_10_db": -18.0})
    low = h.compare(hand, {"rf_pole_hz": 8490.0, "vint_vin_10_db": -18.0})
    level = h.compare(hand, {"rf_pole_hz": 10000.0, "vint_vin_10_db": -16.99})
    assert not high[0]["ok"] and not low[0]["ok"] and high[1]["ok"]
    assert level[0]["ok"] and not level[1]["ok"]


def test_compare_catches_factor_two_and_sign():
    hand = {"rf_pole_hz": 10000.0, "vint_vin_10_db": -18.0}
    assert not h.compare(hand, {"rf_pole_hz": 20000.0, "vint_vin_10_db": -18.0})[0]["ok"]
    assert not h.compare(hand, {"rf_pole_hz": 10000.0, "vint_vin_10_db": -12.0})[1]["ok"]
    assert not h.compare(hand, {"rf_pole_hz": 10000.0, "vint_vin_10_db": 18.0})[1]["ok"]


def test_compare_missing_figure():
    with pytest.raises(h.FigureError, match="rf_pole_hz"):
        h.compare({"rf_pole_hz": 1.0, "vint_vin_10_db": 1.0}, {"vint_vin_10_db": 1.0})


# COMMITTED RUN RECORDS
RUNS = "runs/cascode_filter"


def test_records_agree_with_hand_at_tt():
    sizing = load_cascode_filter("layout/cascode_filter.toml")
    with open(f"{RUNS}/filter_op_schematic.txt") as op_file, open(f"{RUNS}/filter_extracted.txt") as ac_file:
        op = h.parse_sim(op_file.read(), "filter_op", "tt")
        ac = h.parse_sim(ac_file.read(), "filter", "tt")
    rows = h.compare(h.cascode_filter_hand(sizing, op), ac)
    assert [row["figure"] for row in rows] == ["rf_pole_hz", "vint_vin_10_db"]
    assert all(row["ok"] for row in rows), rows


# COMMAND LINE
def test_cli_agrees(capsys):
    assert main(["handcalc", "--op", f"{RUNS}/filter_op_schematic.txt", "--ac", f"{RUNS}/filter_extracted.txt"]) == 0
    assert "DISAGREES" not in capsys.readouterr().out


def test_cli_disagrees(tmp_path, capsys):
    text = open(f"{RUNS}/filter_extracted.txt").read()
    pole = text.split("filter tt:")[1].split("rf_pole_hz=")[1].split(",")[0]
    doubled = tmp_path / "doubled.txt"
    doubled.write_text(text.replace(f"rf_pole_hz={pole},", f"rf_pole_hz={2 * float(pole)},", 1))
    assert main(["handcalc", "--op", f"{RUNS}/filter_op_schematic.txt", "--ac", str(doubled)]) == 1
    assert "DISAGREES" in capsys.readouterr().out


def test_cli_missing_and_garbled(tmp_path, capsys):
    assert main(["handcalc", "--op", str(tmp_path / "none.txt"), "--ac", f"{RUNS}/filter_extracted.txt"]) == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("filter tt: rf_pole_hz=8876.1, vint_vin_10_db=-17.6.7\n")
    assert main(["handcalc", "--op", f"{RUNS}/filter_op_schematic.txt", "--ac", str(garbled)]) == 2
    assert "cannot read" in capsys.readouterr().err


# SERVO BAND
CONFIG = "signoff/ldo_cascode.toml"
BAND_ROW = '[[spec]]\nname = "filter_servo"\nfigure = "filter.vds_v"\nmin = {low}\nmax = {high}\n'


def test_servo_band_from_configuration():
    assert h.servo_band(open(CONFIG).read()) == (0.095, 0.105)


@pytest.mark.parametrize("vds", [0.095, 0.1, 0.105])
def test_servo_inside(vds):
    assert h.check_servo({"vds_v": vds}, (0.095, 0.105), "filter at tt") == vds


@pytest.mark.parametrize("vds", [0.0949, 0.1051, -0.1, 1.2])
def test_servo_just_past(vds):
    with pytest.raises(h.FigureError, match="outside"):
        h.check_servo({"vds_v": vds}, (0.095, 0.105), "filter at tt")


def test_servo_missing_figure():
    with pytest.raises(h.FigureError, match="vds_v"):
        h.check_servo({"vbst_v": 2.34}, (0.095, 0.105), "filter at tt")


@pytest.mark.parametrize("text, message", [
    ("", "0 rows"),
    ("[[spec\nname = ", "signoff configuration"),
    (BAND_ROW.format(low=0.095, high=0.105) * 2, "2 rows"),
    (BAND_ROW.format(low='"0.095"', high=0.105), "numeric"),
    (BAND_ROW.format(low=0.095, high="true"), "numeric"),
    (BAND_ROW.format(low=0.105, high=0.095), "not below"),
    (BAND_ROW.format(low=0.095, high=0.105).replace("max = 0.105\n", ""), "numeric"),
    ("spec = 1\n", "not a list"),
    ("spec = [1]\n", "not a list"),
])
def test_servo_band_rejects(text, message):
    with pytest.raises(h.FigureError, match=message):
        h.servo_band(text)


def _with_vds(tmp_path, path, bench, value):
    text = open(path).read()
    line = next(line for line in text.splitlines() if line.startswith(f"{bench} tt:"))
    old = line.split("vds_v=")[1].split(",")[0]
    changed = tmp_path / f"{bench}_vds.txt"
    changed.write_text(text.replace(line, line.replace(f"vds_v={old}", f"vds_v={value}")))
    return str(changed)


@pytest.mark.parametrize("bench, option", [("filter_op", "--op"), ("filter", "--ac")])
def test_cli_refuses_wrong_operating_point(tmp_path, capsys, bench, option):
    paths = {"--op": f"{RUNS}/filter_op_schematic.txt", "--ac": f"{RUNS}/filter_extracted.txt"}
    paths[option] = _with_vds(tmp_path, paths[option], bench, 0.0)
    assert main(["handcalc", "--op", paths["--op"], "--ac", paths["--ac"]]) == 2
    assert f"{bench} at tt: vds_v" in capsys.readouterr().err


def test_cli_missing_and_garbled_configuration(tmp_path, capsys):
    records = ["--op", f"{RUNS}/filter_op_schematic.txt", "--ac", f"{RUNS}/filter_extracted.txt"]
    assert main(["handcalc", *records, "--config", str(tmp_path / "none.toml")]) == 2
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]]\nname = filter_servo\n")
    assert main(["handcalc", *records, "--config", str(garbled)]) == 2
    assert "signoff configuration" in capsys.readouterr().err
