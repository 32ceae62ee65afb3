import importlib.util
import math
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
        _, _, margin, reduction = ldo_bench.loop_margins(loop_data(gain), "v(vsense)")
        assert margin == pytest.approx(6.02, abs=0.3)
        assert reduction is None


def test_loop_without_gain_margin_gives_none():
    _, phase, margin, reduction = ldo_bench.loop_margins(loop_data([2.0, 0.9j, 0.5j, 0.3j, 0.2j, 0.1j]), "v(vsense)")
    assert margin is None
    assert reduction is None
    assert phase > 80


def test_least_gain_reduction_margin_of_a_loop_in_both_orders():
    # the phase passes -180 degrees at |T| = 8 and 4 before the loop crosses unity with a gain margin of 2
    first = [-8 + 0.1j, -8 - 0.1j, -4 - 0.1j, -4 + 0.1j, -0.5 + 0.1j, -0.5 - 0.1j]
    for gain in (first, first[2:4] + first[:2] + first[4:]):
        _, _, margin, reduction = ldo_bench.loop_margins(loop_data(gain), "v(vsense)")
        assert reduction == pytest.approx(20 * math.log10(4), abs=0.1)
        assert margin == pytest.approx(6.02, abs=0.3)


def test_loop_without_its_injection_fails():
    with pytest.raises(KeyError):
        ldo_bench.loop_margins(loop_data([2.0, 0.5, 0.2, 0.1, 0.05, 0.01]), "v(xdut.vos)")


# LOOP FIGURES
def results_of(outer_gm, inner_gm, inner_gr):
    """Margins at 10, 0.1 and 0 mA: the phase margins fixed, the gain figures as given a load each."""
    return {10e-3: {"outer": (80.0, outer_gm[0], None), "inner": (55.0, inner_gm[0], inner_gr[0])},
            0.1e-3: {"outer": (65.0, outer_gm[1], None), "inner": (62.0, inner_gm[1], inner_gr[1])},
            0.0: {"outer": (60.0, outer_gm[2], None), "inner": (58.0, inner_gm[2], inner_gr[2])}}


def test_loop_figures_take_the_least_margins_in_both_orders():
    halves = [(1e-6, 2)]
    for inner_gm, inner_gr in (((8.5, 10.0, 14.0), (21.0, 13.0, None)), ((14.0, 10.0, 8.5), (None, 13.0, 21.0))):
        figures = ldo_bench.loop_figures(results_of((35.0, 19.0, 15.0), inner_gm, inner_gr), halves, 1e5, 27.0)
        assert figures["pm_min_deg"] == 55.0
        assert figures["pm_noload_deg"] == 58.0
        assert (figures["gm_outer_db"], figures["gm_inner_db"], figures["gr_db"]) == (15.0, 8.5, 13.0)
        assert figures["gm_inner_0p1ma"] == 10.0
    figures = ldo_bench.loop_figures(results_of((15.0, 19.0, 35.0), (9.0, 9.0, 9.0), (None, None, None)), halves, 1e5, 27.0)
    assert figures["gm_outer_db"] == 15.0
    assert "gr_db" not in figures


def test_loop_figures_lead_with_the_summaries_within_signoffs_thirty():
    results = {load: {"outer": (70.0, 20.0, None), "inner": (60.0, 10.0, 20.0)} for load in ldo_bench.LOOP_LOADS}
    names = list(ldo_bench.loop_figures(results, [(1e-6, 2)], 1e5, 27.0))
    assert len(names) <= 30
    assert names[:5] == ["pm_min_deg", "pm_noload_deg", "rest_settle_us", "rest_swings", "rest_settled"]


def test_loop_figures_without_no_load_fail():
    with pytest.raises(BenchError):
        ldo_bench.loop_figures({10e-3: {"outer": (80.0, None, None), "inner": (55.0, None, None)}}, [(1e-6, 2)], 1e5, 27.0)


# REST TRANSIENT
@pytest.mark.parametrize("halves, settled", [
    ([(2e-6, 1), (9.99e-6, 5), (0.1e-6, 2)], 1), ([(2e-6, 1), (10.01e-6, 1), (0.1e-6, 2)], 0),
    ([(10.01e-6, 1), (2e-6, 1), (0.1e-6, 1)], 0), ([(0.1e-6, 1), (2e-6, 1), (10.01e-6, 1)], 0),
    ([(1e-6, 6), (1e-6, 1)], 0), ([(1e-6, 1), (1e-6, 6)], 0), ([(ldo_bench.REST_SETTLE, ldo_bench.REST_SWINGS)], 1),
])
def test_rest_settled_is_the_latest_and_most_swinging_half(halves, settled):
    figures = ldo_bench.rest_figures(halves)
    assert figures["rest_settled"] == settled
    assert figures["rest_settle_us"] == pytest.approx(max(settle for settle, _ in halves) * 1e6)
    assert figures["rest_swings"] == max(count for _, count in halves)


def test_no_rest_transient_fails():
    with pytest.raises(BenchError):
        ldo_bench.rest_figures([])


def kicked(damping, freq=200e3, step=2e-3, points=41001):
    """VOUT of a damped pair kicked down by step at REST_KICK_AT and released at REST_RELEASE_AT."""
    omega = 2 * math.pi * freq
    ringing = omega * math.sqrt(1 - damping ** 2)

    def response(t):
        if t <= 0:
            return 0.0
        return 1 - math.exp(-damping * omega * t) * (math.cos(ringing * t) + damping * omega / ringing * math.sin(ringing * t))

    times = [ldo_bench.REST_END * index / (points - 1) for index in range(points)]
    vout = [1.2 - step * (response(t - ldo_bench.REST_KICK_AT) - response(t - ldo_bench.REST_RELEASE_AT)) for t in times]
    return times, vout


def test_rest_halves_of_a_well_damped_pair():
    # At a damping of 0.5 the extremes fall by exp(-pi / sqrt(3)) = 0.163 a half cycle: two reach a tenth.
    halves = ldo_bench.rest_halves(*kicked(0.5))
    assert [count for _, count in halves] == [2, 2]
    # By hand: the 2 mV step comes within 1 mV of its end where the step response reaches one half,
    # at omega * t = 1.294 (1.030 us at 200 kHz); its 16 % overshoot (0.33 mV) stays inside the band.
    for settle, _ in halves:
        assert settle == pytest.approx(1.030e-6, abs=3e-9)
    assert ldo_bench.rest_figures(halves)["rest_settled"] == 1


def test_a_lightly_damped_pair_fails_by_its_swings_though_it_settles():
    # At 0.1 the extremes fall by 0.73 a half cycle: 1 + floor(ln 0.1 / ln 0.73) = 8 reach a tenth.
    halves = ldo_bench.rest_halves(*kicked(0.1, freq=2e6))
    figures = ldo_bench.rest_figures(halves)
    assert figures["rest_swings"] == 8
    assert figures["rest_settle_us"] < ldo_bench.REST_SETTLE * 1e6
    assert figures["rest_settled"] == 0


def test_a_rest_transient_that_stops_early_fails():
    times, vout = kicked(0.5)
    cut = len(times) * 3 // 4
    with pytest.raises(BenchError):
        ldo_bench.rest_halves(times[:cut], vout[:cut])


def test_until_keeps_the_points_up_to_the_end_and_fails_short():
    times, values = [0.0, 1e-6, 2e-6, 3e-6], [1.0, 2.0, 3.0, 4.0]
    assert ldo_bench.until(times, values, 2e-6) == ([0.0, 1e-6, 2e-6], [1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        ldo_bench.until(times, values, 3.5e-6)
    with pytest.raises(BenchError):
        ldo_bench.until([], [], 1e-6)


@pytest.mark.parametrize("load, name", [(10e-3, "10mA"), (0.1e-3, "0p1mA"), (0.0, "0mA")])
def test_load_names(load, name):
    assert ldo_bench.load_name(load) == name


def test_a_garbled_rest_transient_fails():
    times, vout = kicked(0.5)
    with pytest.raises((BenchError, ValueError)):
        ldo_bench.rest_halves(times, vout[:-10])


# FULL LOAD RELEASE
def released(late, early=1.2, points=4201):
    """VOUT at 1.2 V, or early until the judged window, then late within it."""
    times = [ldo_bench.RELEASE_END * index / (points - 1) for index in range(points)]
    start = ldo_bench.RELEASE_AT + ldo_bench.RELEASE_EDGE + ldo_bench.RELEASE_STILL
    late = iter(late)
    vout = [early if ldo_bench.RELEASE_AT < time < start else 1.2 for time in times]
    vout = [next(late, 1.2) if time >= start else value for time, value in zip(times, vout)]
    return times, vout


def test_release_held_in_the_band():
    figures = ldo_bench.release_figures(*released([1.1641, 1.2359]))
    assert figures["settled"] == 1
    assert (figures["late_vout_min_v"], figures["late_vout_max_v"]) == (1.1641, 1.2359)
    assert figures["outside_until_us"] == 0


@pytest.mark.parametrize("late", [[1.1639], [1.2361], [1.1639, 1.2361], [1.2361, 1.1639], [1.2, 0.8, 2.0], [2.0, 0.8]])
def test_release_just_past_the_band_fails_in_both_orders(late):
    figures = ldo_bench.release_figures(*released(late))
    assert figures["settled"] == 0
    assert (figures["late_vout_min_v"], figures["late_vout_max_v"]) == (min(late + [1.2]), max(late + [1.2]))
    # the last point outside the band lies in the window, at least 200 us after the release
    assert figures["outside_until_us"] >= ldo_bench.RELEASE_STILL * 1e6


def test_release_outside_before_the_window_passes_and_says_until_when():
    figures = ldo_bench.release_figures(*released([], early=1.3))
    assert figures["settled"] == 1
    assert figures["outside_until_us"] == pytest.approx(ldo_bench.RELEASE_STILL * 1e6, abs=0.2)


def test_release_that_stops_early_or_is_garbled_fails():
    times, vout = released([])
    cut = len(times) * 9 // 10
    with pytest.raises(BenchError):
        ldo_bench.release_figures(times[:cut], vout[:cut])
    with pytest.raises(BenchError):
        ldo_bench.release_figures(times, vout[:-1])
    with pytest.raises(BenchError):
        ldo_bench.release_figures(times, vout[:-1] + [float("nan")])
    with pytest.raises(BenchError):
        ldo_bench.release_figures([], [])


# DC FIGURES
def test_dc_extremes_in_both_orders():
    low = dict(GOOD, vout=1.19, vdrv=2.6)
    high = dict(GOOD, vout=1.21, vdrv=3.55)
    for points in ([low, high], [high, low]):
        figures = ldo_bench.dc_figures(points)
        assert (figures["vout_min"], figures["vout_max"], figures["vdrv_max_v"]) == (1.19, 1.21, 3.55)
        assert figures["state_ok"] == 1


def test_one_bad_point_fails_the_state_in_both_orders():
    bad = dict(GOOD, vout=0.999)
    for points in ([GOOD, bad], [bad, GOOD]):
        figures = ldo_bench.dc_figures(points)
        assert figures["state_ok"] == 0
        assert figures["state_margin_v"] == pytest.approx(-0.001)


def test_dc_without_points_fails():
    with pytest.raises(BenchError):
        ldo_bench.dc_figures([])
