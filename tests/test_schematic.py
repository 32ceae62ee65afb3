import re
import shutil
from pathlib import Path

import pytest

from ankpsr.schematic import ROOT, NetlistError, finish, load_ldo_cascode, netlist, render
from ankpsr.sizing import SizingError

CASES = Path(__file__).parent / "cases"

EXPECTED_NETLIST = [
    ".subckt cascode_filter VIN VBST VG VINT VSS",
    "XM1 VIN VG VINT VSS sg13_hv_nmos w=500u l=0.45u ng=50 m=24",
    "XR1 VBST VG VSS rhigh w=0.5e-6 l=70e-6 m=1 b=0",
    "XC1 VG VSS cap_cmim w=68e-6 l=68e-6 m=10",
    ".ends",
]


def instances(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}$", line)
        if match:
            attributes = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
            found[attributes["name"]] = (match.group(1), attributes)
    return found


def device_lines(text):
    return {re.search(r"\{name=(\w+)", line).group(1): line
            for line in text.splitlines() if line.startswith("C {sg13g2_pr/")}


def build_tree(tmp_path, sizing, monkeypatch, cell="cascode_filter"):
    (tmp_path / "xschem").mkdir()
    for symbol in {"cascode_filter", cell}:
        shutil.copy(ROOT / "xschem" / f"{symbol}.sym", tmp_path / "xschem")
    render(sizing, tmp_path / "xschem" / f"{cell}.sch", cell)
    monkeypatch.chdir(tmp_path)
    return Path(f"xschem/{cell}.sch")


def spice_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# RENDERING
def test_render_nominal_attributes(tmp_path):
    text = render(CASES / "schematic_nominal.toml", tmp_path / "cascode_filter.sch")
    assert (tmp_path / "cascode_filter.sch").read_text() == text

    devices = instances(text)
    assert devices["M1"] == ("sg13g2_pr/sg13_hv_nmos.sym", {
        "name": "M1", "l": "0.45u", "w": "500u", "ng": "50", "m": "24",
        "model": "sg13_hv_nmos", "spiceprefix": "X"})
    assert devices["R1"] == ("sg13g2_pr/rhigh.sym", {
        "name": "R1", "w": "0.5e-6", "l": "70e-6", "model": "rhigh",
        "body": "VSS", "spiceprefix": "X", "b": "0", "m": "1"})
    assert devices["C1"] == ("sg13g2_pr/cap_cmim.sym", {
        "name": "C1", "model": "cap_cmim", "w": "68e-6", "l": "68e-6", "m": "10", "spiceprefix": "X"})

    pins = [(symbol, attributes["lab"]) for symbol, attributes in devices.values() if "lab" in attributes]
    assert pins[:5] == [("iopin.sym", "VIN"), ("ipin.sym", "VBST"), ("iopin.sym", "VG"),
                        ("opin.sym", "VINT"), ("iopin.sym", "VSS")]
    assert "Written by make netlist from tests/cases/schematic_nominal.toml and templates/cascode_filter.sch.j2" in text


def test_one_number_moves_one_device_line(tmp_path):
    nominal = device_lines(render(CASES / "schematic_nominal.toml", tmp_path / "a.sch"))
    longer = device_lines(render(CASES / "schematic_rf_long.toml", tmp_path / "b.sch"))
    assert nominal["M1"] == longer["M1"]
    assert nominal["C1"] == longer["C1"]
    assert nominal["R1"] != longer["R1"]
    assert nominal["R1"].replace("l=70e-6", "l=80e-6") == longer["R1"]


def test_rppd_takes_its_own_symbol(tmp_path):
    devices = instances(render(CASES / "schematic_rppd.toml", tmp_path / "cascode_filter.sch"))
    assert devices["R1"][0] == "sg13g2_pr/rppd.sym"
    assert devices["R1"][1]["model"] == "rppd"


@pytest.mark.parametrize("case", ["schematic_garbled.toml", "schematic_no_cf.toml",
                                  "schematic_zero_rows.toml", "schematic_absent.toml"])
def test_bad_sizing_fails_and_writes_nothing(tmp_path, case):
    out = tmp_path / "cascode_filter.sch"
    with pytest.raises(SizingError):
        render(CASES / case, out)
    assert not out.exists()


# LDO_CASCODE RENDERING
def test_ldo_render_nominal(tmp_path):
    text = render(CASES / "schematic_ldo_nominal.toml", tmp_path / "ldo_cascode.sch")
    assert text == render(CASES / "schematic_ldo_nominal.toml", tmp_path / "again.sch", "ldo_cascode")
    assert "Written by make netlist from tests/cases/schematic_ldo_nominal.toml and templates/ldo_cascode.sch.j2" in text

    devices = instances(text)
    assert devices["MP"] == ("sg13g2_pr/sg13_hv_nmos.sym", {
        "name": "MP", "l": "0.45u", "w": "500u", "ng": "50", "m": "20",
        "model": "sg13_hv_nmos", "spiceprefix": "X"})
    assert devices["RPF"] == ("sg13g2_pr/rhigh.sym", {
        "name": "RPF", "w": "0.5e-6", "l": "309e-6", "model": "rhigh",
        "body": "VSS", "spiceprefix": "X", "b": "0", "m": "1"})
    assert devices["R1"][0] == "sg13g2_pr/rppd.sym"
    assert devices["CMM"][1]["m"] == "16"
    assert devices["X1"] == ("cascode_filter.sym", {"name": "X1"})
    for name in ("SN", "SNC", "SP"):
        assert devices[name][1]["spiceprefix"] == "X"

    pins = [(symbol, attributes["lab"]) for symbol, attributes in devices.values()
            if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert [lab for _, lab in pins] == ["VIN", "VSS", "VOUT", "VSENSE", "VREF", "IBIAS", "VBST", "VSW", "VDRV", "VINT"]
    assert ("opin.sym", "VOUT") in pins and ("ipin.sym", "VSW") in pins


def test_ldo_one_number_moves_one_device_line(tmp_path):
    text = (CASES / "schematic_ldo_nominal.toml").read_text()
    wider = tmp_path / "wider.toml"
    wider.write_text(text.replace("CZ = { model = \"cap_cmim\", w = 44.7", "CZ = { model = \"cap_cmim\", w = 50.0"))
    nominal = device_lines(render(CASES / "schematic_ldo_nominal.toml", tmp_path / "a.sch"))
    changed = device_lines(render(wider, tmp_path / "b.sch"))
    assert [name for name in nominal if nominal[name] != changed[name]] == ["CZ"]
    assert changed["CZ"] == nominal["CZ"].replace("w=44.7e-6", "w=50e-6")


@pytest.mark.parametrize("case, message", [
    ("schematic_ldo_garbled.toml", "not TOML"),
    ("schematic_ldo_no_snc.toml", "lacks entries for ['SNC']"),
    ("schematic_ldo_zero_w.toml", "[schematic.MP] w: must be positive, got 0.0"),
    ("schematic_ldo_negative_l.toml", "[schematic.RFB] l: must be positive, got -309.0"),
    ("schematic_ldo_zero_ng.toml", "[schematic.MP] ng: must be at least 1, got 0"),
    ("schematic_ldo_zero_m.toml", "[schematic.CA] m: must be at least 1, got 0"),
    ("schematic_ldo_negative_b.toml", "[schematic.R1] b: must be at least 0, got -1"),
    ("schematic_ldo_fractional_m.toml", "[schematic.PU1] m: expected a whole number, got 1.5"),
    ("schematic_ldo_text_w.toml", "[schematic.MP] w: expected a number, got '500u'"),
    ("schematic_ldo_wrong_model.toml", "[schematic.NB0]: model 'sg13_hv_pmos' is not one of ['sg13_hv_nmos']"),
    ("schematic_ldo_unknown_key.toml", "[schematic.MP]: unknown keys ['nf']"),
    ("schematic_ldo_missing_key.toml", "[schematic.CZ]: lacks ['m']"),
    ("schematic_ldo_unknown_device.toml", "entries for no device of ldo_cascode: ['MX']"),
    ("schematic_ldo_not_table.toml", "[schematic.SN]: expected a table"),
    ("schematic_nominal.toml", "section [schematic] is missing"),
    ("schematic_ldo_absent.toml", "cannot read"),
])
def test_ldo_bad_sizing_fails_and_writes_nothing(tmp_path, case, message):
    out = tmp_path / "ldo_cascode.sch"
    with pytest.raises(SizingError, match=re.escape(message)):
        render(CASES / case, out, "ldo_cascode")
    assert not out.exists()


def test_sizing_of_no_cell_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[pass]\nw = 10000.0\n")
    with pytest.raises(SizingError, match="sizes no cell"):
        render(sizing, tmp_path / "out.sch")


def test_design_sizing_holds_every_device():
    devices = load_ldo_cascode(ROOT / "layout" / "ldo_cascode.toml")
    assert len(devices) == 52
    assert devices["MP"]["kind"] == "nmos" and devices["BUF"]["kind"] == "pmos"


# NETLIST CLEAN-UP
RAW = """** sch_path: /somewhere/xschem/cascode_filter.sch
.subckt cascode_filter VIN VBST VG VINT VSS
*.PININFO VIN:B VBST:I VG:B VINT:O VSS:B
XM1 VIN VG VINT VSS sg13_hv_nmos w=500u l=0.45u ng=50 m=24
.ends
"""
SCH = "C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=M1 w=500u spiceprefix=X}\n"


def test_finish_replaces_sch_path():
    text = finish(RAW, "xschem/cascode_filter.sch", SCH)
    assert text.splitlines()[0] == "** written by xschem from xschem/cascode_filter.sch by make netlist"
    assert "/somewhere" not in text


@pytest.mark.parametrize("raw, message", [
    (RAW.replace("** sch_path: /somewhere/xschem/cascode_filter.sch\n", ""), "sch_path"),
    (RAW.replace("m=24", "m=24 file=/tmp/x"), "absolute path"),
    (RAW.replace(".PININFO", ".PININFO 2026-12-24"), "date"),
    (RAW.replace("XM1 VIN", "*  M1 -  sg13_hv_nmos  IS MISSING !!!!\nXM2 VIN"), "IS MISSING"),
    (RAW.replace("XM1 VIN", "XM2 VIN"), "lacks devices"),
    (RAW.replace(".ends\n", ""), ".ends"),
    (RAW.replace("cascode_filter VIN", "other VIN"), ".subckt"),
    ("", "sch_path"),
])
def test_finish_rejects(raw, message):
    with pytest.raises(NetlistError, match=re.escape(message)):
        finish(raw, "xschem/cascode_filter.sch", SCH)


# XSCHEM BATCH RUN
def test_xschem_netlist_of_nominal(tmp_path, monkeypatch):
    sch = build_tree(tmp_path, CASES / "schematic_nominal.toml", monkeypatch)
    text = netlist(sch, Path("build/netlist/cascode_filter.spice"))
    lines = text.splitlines()
    assert lines[0] == "** written by xschem from xschem/cascode_filter.sch by make netlist"
    assert [line for line in lines if not line.startswith("*")] == EXPECTED_NETLIST
    assert str(tmp_path) not in text


def test_xschem_missing_symbol_fails(tmp_path, monkeypatch):
    sch = build_tree(tmp_path, CASES / "schematic_nominal.toml", monkeypatch)
    sch.write_text(sch.read_text().replace("sg13g2_pr/cap_cmim.sym", "sg13g2_pr/nosuch.sym"))
    with pytest.raises(NetlistError, match="IS MISSING"):
        netlist(sch, Path("build/netlist/cascode_filter.spice"))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such schematic"):
        netlist(tmp_path / "cascode_filter.sch", tmp_path / "cascode_filter.spice")


def test_xschem_absent_fails(tmp_path, monkeypatch):
    sch = build_tree(tmp_path, CASES / "schematic_nominal.toml", monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(NetlistError, match="not on PATH"):
        netlist(sch, Path("build/netlist/cascode_filter.spice"))


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    sch = build_tree(tmp_path, CASES / "schematic_nominal.toml", monkeypatch)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NetlistError, match="xschemrc not found"):
        netlist(sch, Path("build/netlist/cascode_filter.spice"))


def test_xschem_netlist_of_ldo_cascode(tmp_path, monkeypatch):
    sch = build_tree(tmp_path, CASES / "schematic_ldo_nominal.toml", monkeypatch, "ldo_cascode")
    text = netlist(sch, Path("build/netlist/ldo_cascode.spice"))
    lines = spice_lines(text)
    assert lines[0] == ".subckt ldo_cascode VIN VSS VOUT VSENSE VREF IBIAS VBST VSW VDRV VINT"
    assert lines[1] == "X1 VIN VBST VG VINT VSS cascode_filter"
    assert "XSNC SND VBN SNM VOUT sg13_hv_nmos w=160u l=0.45u ng=1 m=1" in lines
    assert "XRPF PD PG VSS rhigh w=0.5e-6 l=309e-6 m=1 b=0" in lines
    assert [line for line in lines if line.startswith(".")] == [lines[0], ".ends"]
    assert len(lines) == 55
    assert str(tmp_path) not in text


# COMMITTED VIEWS
@pytest.mark.parametrize("cell", ["cascode_filter", "ldo_cascode"])
def test_committed_views_match_a_fresh_build(tmp_path, monkeypatch, cell):
    sch = build_tree(tmp_path, ROOT / "layout" / f"{cell}.toml", monkeypatch, cell)
    text = netlist(sch, Path(f"build/netlist/{cell}.spice"), f"xschem/{cell}.sch")
    assert sch.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
    assert text == (ROOT / "netlist" / f"{cell}.spice").read_text()
