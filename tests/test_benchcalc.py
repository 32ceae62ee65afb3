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


# GAIN MARGIN AGAINST A HAND CALCULATION
def three_pole(freq, gain=4.0, pole=1e5):
    return gain / (1 + 1j * freq / pole) ** 3


def test_gain_margin_of_three_poles():
    # each pole lags 60 degrees at sqrt(3) times the pole, where |T| = gain / 8
    freqs = [1e3 * 10 ** (k / 40) for k in range(200)]
    margins = b.gain_margins(freqs, [three_pole(f) for f in freqs])
    assert len(margins) == 1
    freq, margin = margins[0]
    assert freq == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)
    assert margin == pytest.approx(20 * math.log10(8 / 4.0), abs=0.05)


def test_crossing_above_unity_is_left_out():
    # the phase passes -180 where |T| is 5, below the crossover: conditionally stable, no margin there
    freqs = [1e3, 2e3, 1e5, 2e5]
    gain = [-5 + 1j, -5 - 1j, -0.5 - 0.1j, -0.5 + 0.1j]
    margins = b.gain_margins(freqs, gain)
    assert len(margins) == 1
    assert margins[0][1] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_crossing_just_below_unity_has_a_margin():
    assert len(b.gain_margins([1e3, 2e3], [-0.999 + 0.01j, -0.999 - 0.01j])) == 1
    assert b.gain_margins([1e3, 2e3], [-1.001 + 0.01j, -1.001 - 0.01j]) == []


def test_least_gain_margin_in_both_orders():
    freqs = [1e3, 2e3, 3e3, 4e3]
    first = [-0.5 + 0.1j, -0.5 - 0.1j, -0.25 - 0.1j, -0.25 + 0.1j]
    for gain in (first, first[::-1]):
        margins = b.gain_margins(freqs, gain)
        assert min(margin for _, margin in margins) == pytest.approx(20 * math.log10(2), abs=0.3)
        assert max(margin for _, margin in margins) == pytest.approx(20 * math.log10(4), abs=0.3)


def test_phase_that_never_reaches_minus_180_has_no_margin():
    freqs = [1e3 * 10 ** (k / 40) for k in range(200)]
    assert b.gain_margins(freqs, [two_pole(f) for f in freqs]) == []


@pytest.mark.parametrize("freqs, gain", [([1e3], [-0.5]), ([1e3, 2e3], [-0.5]),
                                         ([1e3, 2e3], [-0.5 + 0.1j, complex(float("nan"), 0)])])
def test_garbled_loop_gain_fails(freqs, gain):
    with pytest.raises(BenchError):
        b.gain_margins(freqs, gain)


def test_gain_reduction_margin_of_a_conditionally_stable_loop():
    # the phase passes -180 where |T| is 5: the gain may fall by 20 log 5 = 14.0 dB before it oscillates
    freqs = [1e3, 2e3, 1e5, 2e5]
    gain = [-5 + 1j, -5 - 1j, -0.5 - 0.1j, -0.5 + 0.1j]
    margins = b.gain_reduction_margins(freqs, gain)
    assert len(margins) == 1
    assert margins[0][0] == pytest.approx(math.sqrt(2) * 1e3, rel=0.01)
    assert margins[0][1] == pytest.approx(20 * math.log10(5), abs=0.01)


def test_gain_reduction_just_either_side_of_unity():
    assert len(b.gain_reduction_margins([1e3, 2e3], [-1.001 + 0.01j, -1.001 - 0.01j])) == 1
    assert b.gain_reduction_margins([1e3, 2e3], [-0.999 + 0.01j, -0.999 - 0.01j]) == []


def test_least_gain_reduction_margin_in_both_orders():
    freqs = [1e3, 2e3, 3e3, 4e3]
    first = [-3 + 0.1j, -3 - 0.1j, -10 - 0.1j, -10 + 0.1j]
    for gain in (first, first[::-1]):
        margins = b.gain_reduction_margins(freqs, gain)
        assert min(margin for _, margin in margins) == pytest.approx(20 * math.log10(3), abs=0.1)
        assert max(margin for _, margin in margins) == pytest.approx(20 * math.log10(10), abs=0.1)


def test_positive_axis_crossing_is_no_reduction_margin():
    assert b.gain_reduction_margins([1e3, 2e3], [5 + 1j, 5 - 1j]) == []


@pytest.mark.parametrize("freqs, gain", [([1e3], [-5]), ([1e3, 2e3], [-5]),
                                         ([1e3, 2e3], [-5 + 0.1j, complex(0, float("inf"))])])
def test_garbled_loop_gain_fails_the_reduction_margin(freqs, gain):
    with pytest.raises(BenchError):
        b.gain_reduction_margins(freqs, gain)


# SETTLING AND RINGING AGAINST A HAND CALCULATION
def decay(start=1e-6, amplitude=5e-3, tau=1e-6, end=21e-6, step=1e-9):
    times = [k * step for k in range(int(round(end / step)) + 1)]
    values = [1.2 - (amplitude * math.exp(-(t - start) / tau) if t >= start else 0.0) for t in times]
    return times, values


def test_settling_of_an_exponential():
    # 5 mV decaying with 1 us falls inside 1 mV after 1 us * ln 5
    times, values = decay()
    assert b.settling_time(times, values, 1e-6, 1e-3) == pytest.approx(math.log(5) * 1e-6, abs=2e-9)


def test_one_point_just_past_the_band_counts():
    times = [0.0, 1e-6, 5e-6, 10e-6, 20e-6]
    assert b.settling_time(times, [1.2, 1.2, 1.2 + 1.001e-3, 1.2, 1.2], 1e-6, 1e-3) == pytest.approx(4e-6)
    assert b.settling_time(times, [1.2, 1.2, 1.2 + 0.999e-3, 1.2, 1.2], 1e-6, 1e-3) == 0.0


def test_deviation_before_the_start_is_left_out():
    times = [0.0, 1e-6, 5e-6, 20e-6]
    assert b.settling_time(times, [1.0, 1.2, 1.2, 1.2], 1e-6, 1e-3) == 0.0


@pytest.mark.parametrize("times, values, start", [
    ([0.0], [1.2], 0.0),
    ([0.0, 1e-6], [1.2], 0.0),
    ([0.0, 1e-6, 1e-6], [1.2, 1.2, 1.2], 0.0),
    ([0.0, 1e-6], [1.2, float("nan")], 0.0),
    ([0.0, 1e-6], [1.2, 1.2], 2e-6),
])
def test_garbled_transient_fails(times, values, start):
    with pytest.raises(BenchError):
        b.settling_time(times, values, start, 1e-3)


def damped(damping, freq=1e5, start=1e-6, end=100e-6, step=2e-9):
    natural = 2 * math.pi * freq / math.sqrt(1 - damping ** 2)
    times = [k * step for k in range(int(round(end / step)) + 1)]
    values = [1.2 + (5e-3 * math.exp(-damping * natural * (t - start)) * math.sin(2 * math.pi * freq * (t - start))
                     if t >= start else 0.0) for t in times]
    return times, values


@pytest.mark.parametrize("damping", [0.2, 0.37, 0.6])
def test_ringing_of_a_damped_pair(damping):
    freq, found = b.ringing(*damped(damping), 1e-6)
    assert freq == pytest.approx(1e5, rel=0.01)
    assert found == pytest.approx(damping, rel=0.02)


def test_margin_of_damping():
    # PM = atan(2 z / sqrt(sqrt(1 + 4 z^4) - 2 z^2)), 40.3 degrees at z = 0.37 and 65.2 at z = 0.7
    assert b.margin_of_damping(0.37) == pytest.approx(40.27, abs=0.01)
    assert b.margin_of_damping(0.7) == pytest.approx(65.16, abs=0.01)
    for damping in (0.0, 1.0, -0.3):
        with pytest.raises(BenchError):
            b.margin_of_damping(damping)


def test_exponential_has_no_ringing():
    with pytest.raises(BenchError, match="two extremes"):
        b.ringing(*decay(), 1e-6)


# SWINGS AGAINST A HAND CALCULATION
# Successive extremes of a damped pair fall by r = exp(-pi z / sqrt(1 - z^2)); those at or above 0.1 of
# the first number 1 + floor(ln 0.1 / ln r): 4 at z = 0.23 (r^3 = 0.108) and 3 at z = 0.245 (r^3 = 0.092).
@pytest.mark.parametrize("damping, count", [(0.23, 4), (0.245, 3), (0.5, 2)])
def test_swings_of_a_damped_pair(damping, count):
    assert b.swings(*damped(damping), 1e-6, 0.1) == count


def test_exponential_has_one_swing():
    assert b.swings(*decay(), 1e-6, 0.1) == 1


def test_swing_just_past_the_share_counts_in_both_orders():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6]
    for first, second in ((-10e-3, 1.001e-3), (1.001e-3, -10e-3)):
        assert b.swings(times, [1.2, 1.2, 1.2 + first, 1.2 + second, 1.2, 1.2], 1e-6, 0.1) == 2
    for first, second in ((-10e-3, 0.999e-3), (0.999e-3, -10e-3)):
        assert b.swings(times, [1.2, 1.2, 1.2 + first, 1.2 + second, 1.2, 1.2], 1e-6, 0.1) == 1


def test_flat_transient_or_garbled_share_fails():
    times = [0.0, 1e-6, 2e-6]
    with pytest.raises(BenchError, match="does not leave"):
        b.swings(times, [1.2, 1.2, 1.2], 1e-6, 0.1)
    for share in (0.0, 1.0, float("nan")):
        with pytest.raises(BenchError):
            b.swings(*decay(), 1e-6, share)
    with pytest.raises(BenchError):
        b.swings([0.0, 1e-6], [1.2, float("nan")], 0.0, 0.1)
