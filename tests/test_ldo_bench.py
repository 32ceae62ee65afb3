import importlib.util
import re

import pytest

from ankpsr.benchcalc import BenchError

SPEC = importlib.util.spec_from_file_location("ldo_bench", "benches/ldo_bench.py")
ldo_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ldo_bench)

CELLS = "tests/cases/ldo_bench_cells.spice"

GOOD = {"vout": 1.2, "vbst": 2.34, "vdrv": 2.44, "xdut.vg": 2.34, "vint": 1.4, "xdut.vpg": 1.89}


# INNER-LOOP SPLIT
def test_sensors_move_to_their_own_net():
    text = ldo_bench.split_inner_loop(open(CELLS).read())
    assert "XSN SNM VBN VOS VOS" in text
    assert "XSNC SND VBN SNM VOS" in text
    assert "XSP SPD VBP VOS VOS" in text
    assert "XMP VINT VPG VOUT VOUT" in text
    body = text[text.index(".subckt ldo_cascode"):]
    assert re.search(r"Vinner VOS VOUT dc 0 ac 0\n\.ends", body)


def test_missing_sensor_fails():
    text = open(CELLS).read().replace("XSP SPD", "XSQ SPD")
    with pytest.raises(BenchError, match="XSP"):
        ldo_bench.split_inner_loop(text)


def test_sensor_off_vout_fails():
    text = open(CELLS).read().replace("XSN SNM VBN VOUT VOUT", "XSN SNM VBN VINT VOUT")
    with pytest.raises(BenchError, match="XSN terminal 3"):
        ldo_bench.split_inner_loop(text)


def test_no_core_fails():
    with pytest.raises(BenchError):
        ldo_bench.split_inner_loop("* nothing\n")


# OPERATING STATE
def test_good_state_has_margin():
    assert ldo_bench.state_margin(GOOD) > 0


@pytest.mark.parametrize("node, value", [
    ("vout", 0.999), ("vout", 1.401),
    ("xdut.vg", 2.34 - 0.0201),
    ("xdut.vpg", 2.44 - 0.0499),
    ("vint", 2.34 - 0.2999),
])
def test_just_past_each_limit_fails(node, value):
    state = dict(GOOD, **{node: value})
    if node == "xdut.vpg":
        state["vout"] = 1.2
    assert ldo_bench.state_margin(state) < 0


@pytest.mark.parametrize("node, value", [
    ("vout", 1.001), ("vout", 1.399), ("xdut.vg", 2.34 - 0.0199), ("vint", 2.34 - 0.3001),
])
def test_just_inside_each_limit_passes(node, value):
    assert ldo_bench.state_margin(dict(GOOD, **{node: value})) > 0


def test_pass_device_without_drive_fails():
    assert ldo_bench.state_margin(dict(GOOD, **{"xdut.vpg": 1.2 + 0.0999})) < 0
    assert ldo_bench.state_margin(dict(GOOD, **{"xdut.vpg": 1.2 + 0.1001})) > 0


def test_missing_node_fails():
    state = dict(GOOD)
    del state["xdut.vg"]
    with pytest.raises(KeyError):
        ldo_bench.state_margin(state)


# PRINTED VALUES
def test_printed_value():
    assert ldo_bench._printed("i(vrs) = -1.008e-04\n", "i(vrs)") == pytest.approx(-1.008e-4)


@pytest.mark.parametrize("log", ["nothing here\n", "i(vrs) = nan\n"])
def test_printed_value_missing_or_garbled(log):
    with pytest.raises((BenchError, ValueError)):
        ldo_bench._printed(log, "i(vrs)")


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_IBIAS"):
        monkeypatch.delenv(name, raising=False)
    assert ldo_bench.main(["dc"]) == 2
    assert "is not set" in capsys.readouterr().err


# HEADER TEMPERATURE
def test_header_temperature_is_replaced():
    assert ldo_bench.with_temperature(".lib x\n.temp -40\n.param a=1\n", 27) == ".lib x\n.temp 27\n.param a=1\n"


@pytest.mark.parametrize("header", [".lib x\n", ".temp 27\n.temp 125\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(BenchError, match=".temp"):
        ldo_bench.with_temperature(header, 27)


# ANALYSIS TEMPERATURE
def test_last_analysis_temperature():
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27\nDoing analysis at TEMP = -40.000000 and TNOM = 27\n"
    assert ldo_bench.analysis_temp(log) == -40.0


def test_log_without_analysis_fails():
    with pytest.raises(BenchError):
        ldo_bench.analysis_temp("no analysis here\n")


# LOOP MARGINS
def loop_data(gain):
    return {"frequency": [complex(f) for f in (1e3, 2e3, 3e3, 4e3, 5e3, 6e3)],
            "v(vsense)": [1.0] * 6, "v(vout)": [-value for value in gain]}


def test_least_gain_margin_of_a_loop_in_both_orders():
    # crossings of the negative real axis at |T| = 0.5 and 0.25, and one downward crossing of unity
    first = [2.0, 0.9j, -0.5 + 0.1j, -0.5 - 0.1j, -0.25 - 0.1j, -0.25 + 0.1j]
    for gain in (first, first[:2] + first[2:][::-1]):
        _, _, margin = ldo_bench.loop_margins(loop_data(gain), "v(vsense)")
        assert margin == pytest.approx(6.02, abs=0.3)


def test_loop_without_gain_margin_gives_none():
    _, phase, margin = ldo_bench.loop_margins(loop_data([2.0, 0.9j, 0.5j, 0.3j, 0.2j, 0.1j]), "v(vsense)")
    assert margin is None
    assert phase > 80


def test_loop_without_its_injection_fails():
    with pytest.raises(KeyError):
        ldo_bench.loop_margins(loop_data([2.0, 0.5, 0.2, 0.1, 0.05, 0.01]), "v(xdut.vos)")


# REST TRANSIENT
@pytest.mark.parametrize("settling, settled", [
    ([2e-6, 9.99e-6, 0.1e-6], 1), ([2e-6, 10.01e-6, 0.1e-6], 0),
    ([10.01e-6, 2e-6, 0.1e-6], 0), ([0.1e-6, 2e-6, 10.01e-6], 0), ([ldo_bench.REST_SETTLE], 1),
])
def test_rest_settled_is_the_latest_kick(settling, settled):
    assert ldo_bench.rest_settled(settling) == settled


def test_no_rest_transient_fails():
    with pytest.raises(BenchError):
        ldo_bench.rest_settled([])

