import importlib.util

import pytest

SPEC = importlib.util.spec_from_file_location("ldo_rest_check", "benches/ldo_rest_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


# REST TRANSIENT AGAINST THE LOOP BENCH
def test_ringing_at_no_load_matches_the_inner_loop(tmp_path):
    # At 0 mA the kick rings near the inner loop's crossover. The damping read from the ringing gives
    # the inner loop's margin within 6 degrees; a damping off by a factor of 2 would miss by 25 or more.
    figures = check.compare("ss_hot_lowbias", 0.0, tmp_path)
    assert figures["ring_pm_deg"] == pytest.approx(figures["inner_pm_deg"], abs=6)
    assert 1 / 1.5 < figures["ring_hz"] / figures["inner_ugf_hz"] < 1.5
    assert figures["settle_us"] < 10


# A listed miss (signoff/pending, ankpsr:miss:rest_check_light_load): at 0.1 mA the ringing is read at
# 0.49 of the inner loop's crossover, because only two extremes stand above the floor and the outer loop's
# slow tail moves the second. The case stays in and is expected to fail until the reading is mended.
@pytest.mark.xfail(reason="ringing read at 0.49 of the inner crossover at 0.1 mA (runs/ldo_core/rest_check_ss_hot_lowbias_0.0001.txt)")
def test_ringing_at_light_load_matches_the_inner_loop(tmp_path):
    figures = check.compare("ss_hot_lowbias", 0.1e-3, tmp_path)
    assert figures["ring_pm_deg"] == pytest.approx(figures["inner_pm_deg"], abs=6)
    assert 1 / 1.5 < figures["ring_hz"] / figures["inner_ugf_hz"] < 1.5


def test_unknown_corner_fails(capsys):
    assert check.main(["nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err
