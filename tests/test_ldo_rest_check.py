import importlib.util

import pytest

SPEC = importlib.util.spec_from_file_location("ldo_rest_check", "benches/ldo_rest_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


# REST TRANSIENT AGAINST THE LOOP BENCH
@pytest.fixture(scope="module")
def no_load(tmp_path_factory):
    return check.compare("ss_hot_lowbias", 0.0, tmp_path_factory.mktemp("rest_check"))


def test_damping_at_no_load_gives_the_inner_loop_margin(no_load):
    # The damping read from the ringing gives the inner loop's margin within 6 degrees; a damping off
    # by a factor of 2 would miss by 25 or more.
    assert no_load["ring_pm_deg"] == pytest.approx(no_load["inner_pm_deg"], abs=6)
    assert no_load["settle_us"] < 10


# A listed miss (signoff/pending, ankpsr:miss:rest_check_light_load): since the sensors' bias change the
# ringing at 0 mA is read at 0.40 of the inner loop's crossover, outside the factor of 1.5.
@pytest.mark.xfail(reason="ringing read at 0.40 of the inner crossover at 0 mA (runs/ldo_core/rest_check_ss_hot_lowbias_0.txt)")
def test_ringing_at_no_load_matches_the_inner_loop(no_load):
    assert no_load["ring_pm_deg"] == pytest.approx(no_load["inner_pm_deg"], abs=6)
    assert 1 / 1.5 < no_load["ring_hz"] / no_load["inner_ugf_hz"] < 1.5
    assert no_load["settle_us"] < 10


# A listed miss (signoff/pending, ankpsr:miss:rest_check_light_load): at 0.1 mA the ringing is read at
# 0.50 of the inner loop's crossover, because only two extremes stand above the floor and the outer loop's
# slow tail moves the second. The case stays in and is expected to fail until the reading is mended.
@pytest.mark.xfail(reason="ringing read at 0.50 of the inner crossover at 0.1 mA (runs/ldo_core/rest_check_ss_hot_lowbias_0.0001.txt)")
def test_ringing_at_light_load_matches_the_inner_loop(tmp_path):
    figures = check.compare("ss_hot_lowbias", 0.1e-3, tmp_path)
    assert figures["ring_pm_deg"] == pytest.approx(figures["inner_pm_deg"], abs=6)
    assert 1 / 1.5 < figures["ring_hz"] / figures["inner_ugf_hz"] < 1.5


def test_unknown_corner_fails(capsys):
    assert check.main(["nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err
