import cmath
import math
import os
import subprocess

import pytest

from ankpsr import benchcalc as b
from ankpsr.benchcalc import BenchError

CASES = "tests/cases"


# RAW FILES
def test_real_raw_gives_node_voltages():
    data = b.read_raw(f"{CASES}/benchcalc_op_raw.txt")
    nodes = b.node_voltages(data)
    assert nodes == {"vout": 1.2, "xdut.vpg": 1.9, "xdut.z": 1.25}


def test_complex_raw():
    data = b.read_raw(f"{CASES}/benchcalc_ac_raw.txt")
    assert data["frequency"] == [10 + 0j, 100 + 0j]
    assert data["v(vout)"] == [0.01 + 0j, -0.02j]


@pytest.mark.parametrize("case", ["short", "no_values", "not_number", "garbled"])
def test_broken_raw_fails(case):
    with pytest.raises(BenchError):
        b.read_raw(f"{CASES}/benchcalc_{case}_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        b.read_raw(tmp_path / "none.raw")


def test_nonfinite_node_fails():
    with pytest.raises(BenchError, match="vout"):
        b.node_voltages({"v(vout)": [float("nan")]})


def test_nodeset_line():
    assert b.nodeset({"vout": 1.2, "xdut.z": 1.25}) == ".nodeset v(vout)=1.2 v(xdut.z)=1.25"


# REJECTION
def test_least_rejection_in_both_orders():
    freqs = [10.0, 1e3, 1e5, 1e6]
    first = [0.01, 0.02, 0.001, 0.001]
    assert b.rejection_min(freqs, first, 10, 1e6) == (pytest.approx(-20 * math.log10(0.02)), 1e3)
    assert b.rejection_min(freqs, first[::-1], 10, 1e6)[1] == 1e5


def test_points_just_outside_the_band_are_left_out():
    freqs = [9.99, 10.0, 1e6, 1.0001e6]
    transfer = [1.0, 0.01, 0.01, 1.0]
    rejection, _ = b.rejection_min(freqs, transfer, 10, 1e6)
    assert rejection == pytest.approx(40.0)


def test_empty_band_fails():
    with pytest.raises(BenchError, match="no point"):
        b.rejection_min([1.0, 2.0], [0.1, 0.1], 10, 100)


def test_zero_transfer_has_no_level():
    with pytest.raises(BenchError):
        b.db(0)


def test_value_outside_the_sweep_fails():
    with pytest.raises(BenchError):
        b.value_at([10.0, 100.0], [1, 1], 1000.0)


# PHASE MARGIN AGAINST A HAND CALCULATION
def two_pole(freq, gain=1000.0, p1=1e3, p2=1e6):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def hand_margin(gain=1000.0, p1=1e3, p2=1e6):
    # |T| = 1 solved for f, then PM = 180 - atan(f/p1) - atan(f/p2)
    low, high = p1, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(two_pole(mid, gain, p1, p2)) > 1:
            low = mid
        else:
            high = mid
    freq = math.sqrt(low * high)
    return freq, 180 - math.degrees(math.atan(freq / p1) + math.atan(freq / p2))


def test_phase_margin_of_two_poles():
    freqs = [10 * 10 ** (k / 40) for k in range(360)]
    crossings = b.phase_margins(freqs, [two_pole(f) for f in freqs])
    assert len(crossings) == 1
    freq, margin = crossings[0]
    hand_freq, hand = hand_margin()
    assert freq == pytest.approx(hand_freq, rel=0.01)
    assert margin == pytest.approx(hand, abs=0.5)
    assert 45 < margin < 60


def test_phase_past_minus_180_is_still_a_small_margin():
    # a third pole takes the phase past -180 at the crossing, so the margin is negative
    freqs = [10 * 10 ** (k / 40) for k in range(360)]
    gain = [two_pole(f) / (1 + 1j * f / 2e5) ** 2 for f in freqs]
    _, margin = b.worst_margin(b.phase_margins(freqs, gain))
    assert margin < 0


def test_worst_crossing_in_both_orders():
    first = [(1e5, 60.0), (1e6, 30.0)]
    assert b.worst_margin(first) == (1e6, 30.0)
    assert b.worst_margin(first[::-1]) == (1e6, 30.0)


def test_loop_that_never_crosses_fails():
    freqs = [10.0, 100.0, 1000.0]
    with pytest.raises(BenchError, match="never falls"):
        b.phase_margins(freqs, [0.5, 0.4, 0.3])


def test_loop_gain_needs_points():
    with pytest.raises(BenchError):
        b.phase_margins([10.0], [2.0])


def test_crossing_just_below_unity_counts():
    freqs = [1e3, 1e4]
    assert len(b.phase_margins(freqs, [1.0, 0.999])) == 1
    with pytest.raises(BenchError):
        b.phase_margins(freqs, [0.9999, 0.999])


# REJECTION OF A SIMULATED RC AGAINST A HAND CALCULATION
def test_rc_rejection_from_ngspice_raw(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nVin in 0 dc 0 ac 1\nR1 in out 1k\nC1 out 0 159.155n\n.control\nset filetype=ascii\n"
                    "ac dec 10 10 1e6\nwrite out.raw\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ})
    assert run.returncode == 0, run.stderr
    data = b.read_raw(tmp_path / "out.raw")
    freqs = [f.real for f in data["frequency"]]
    transfer = [v / i for v, i in zip(data["v(out)"], data["v(in)"])]
    rejection = -b.db(b.value_at(freqs, transfer, 1e4))
    # 1 kHz corner: 10 log(1 + 10^2) at ten times the corner
    assert rejection == pytest.approx(10 * math.log10(101), abs=0.05)
    assert abs(cmath.phase(b.value_at(freqs, transfer, 1e3))) == pytest.approx(math.pi / 4, abs=0.01)
