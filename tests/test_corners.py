import tomllib

import pytest

from ankpsr import corners

CASES = "tests/cases"
CONFIG = "signoff/ldo_cascode.toml"

SS_HOT_LOWBIAS = """\
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp 125
"""


# READING
def test_included_corners_come_first():
    found = corners.load(f"{CASES}/tables_corners.toml")
    assert [corner.name for corner in found] == ["typical", "slow_cold", "fast_hot"]


def test_fields():
    typical, slow, fast = corners.load(f"{CASES}/tables_corners.toml")
    assert (typical.process, typical.temp, typical.res, typical.cap, typical.hbt) == ("tt", 27, "typ", "typ", "typ")
    assert (slow.process, slow.temp, slow.res, slow.cap, slow.hbt) == ("ss", -40, "wcs", "wcs", "wcs")
    assert (fast.res, fast.cap, fast.hbt, fast.vdd) == ("bcs", "wcs", "bcs", 1.5)
    assert fast.params == {"vref": 0.6, "ibias": 1.3e-6, "fclk": 10e6, "vclk": 1.32}


def test_project_configuration_is_the_union():
    # The expected names come from the two files themselves, so the list is kept in one place only
    config = tomllib.loads(open(CONFIG).read())
    limits = tomllib.loads(open(config["include"]).read())
    expected = [entry["name"] for entry in limits["corner"] + config["corner"]]
    assert [corner.name for corner in corners.load(CONFIG)] == expected


def test_find():
    found = corners.load(f"{CASES}/tables_corners.toml")
    assert corners.find(found, "slow_cold").temp == -40
    with pytest.raises(corners.CornerError, match="no corner 'slow_hot'"):
        corners.find(found, "slow_hot")


# MODEL LINES
def test_header_as_signoff_writes_it(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    corner = corners.find(corners.load(CONFIG), "ss_hot_lowbias")
    assert corners.header(corner) == SS_HOT_LOWBIAS


def test_header_typical(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    typical = corners.load(f"{CASES}/tables_corners.toml")[0]
    lines = corners.header(typical).splitlines()
    assert [line.split()[-1] for line in lines[:6]] == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert lines[0].startswith(".lib /opt/pdk/ihp-sg13g2/")
    assert lines[6] == ".temp 27"


def test_header_follows_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/elsewhere")
    fast = corners.load(f"{CASES}/tables_corners.toml")[2]
    lines = corners.header(fast).splitlines()
    assert lines[2] == ".lib /elsewhere/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs"
    assert lines[5].endswith("dio_ff")


# REFUSALS
@pytest.mark.parametrize("case, message", [
    ("tables_corners_nowhere.toml", "cannot read"),
    ("tables_corners_missing_include.toml", "tables_corners_nowhere.toml: cannot read"),
    ("tables_corners_bad_toml.toml", "not TOML"),
    ("tables_corners_no_name.toml", "has no name"),
    ("tables_corners_no_process.toml", "corner fast_hot has no process"),
    ("tables_corners_no_temp.toml", "corner fast_hot has no temp"),
    ("tables_corners_bad_temp.toml", "temp 'hot' is not a number"),
    ("tables_corners_bad_process.toml", "process 'fast' is not one of tt, ss, ff"),
    ("tables_corners_bad_res.toml", "res 'low' is not one of typ, bcs, wcs"),
    ("tables_corners_bad_cap.toml", "cap 'high' is not one of"),
    ("tables_corners_bad_hbt.toml", "hbt 'nokit' is not one of"),
    ("tables_corners_duplicate.toml", "corner slow_cold is given twice"),
])
def test_refusal(case, message):
    with pytest.raises(corners.CornerError, match=message):
        corners.load(f"{CASES}/{case}")
