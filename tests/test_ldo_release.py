import importlib.util
from pathlib import Path

import pytest

from ankpsr import benchcalc
from ankpsr.benchcalc import BenchError

SPEC = importlib.util.spec_from_file_location("ldo_bench", "benches/ldo_bench.py")
ldo_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ldo_bench)
SPEC = importlib.util.spec_from_file_location("ldo_release_check", "benches/ldo_release_check.py")
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)

LIMIT_CYCLE = "tests/cases/ldo_cascode_limit_cycle.spice"


# RELEASE BENCH AGAINST A SECOND SIMULATION
def test_release_settles_on_the_operating_point_of_its_base_load(tmp_path):
    # The window's VOUT must equal the dc operating point that the same walk reaches at 0.1 mA, and
    # VOUT must leave the band only just after the release: timed from the step instead, it would
    # read 100 us more.
    figures = ldo_bench.release(ldo_bench.study_bench("tt", tmp_path / "release"), 1.5)
    bench = ldo_bench.study_bench("tt", tmp_path / "op")
    nodes = benchcalc.node_voltages(bench.sweep("load", bench.start(), "viset", ldo_bench.RELEASE_BASE, ldo_bench.LOAD_STEP))
    assert figures["settled"] == 1
    assert figures["late_vout_min_v"] == pytest.approx(nodes["vout"], abs=0.2e-3)
    assert figures["late_vout_max_v"] == pytest.approx(nodes["vout"], abs=0.2e-3)
    assert 0 < figures["outside_until_us"] < 2


def test_release_finds_the_limit_cycle_of_the_earlier_core(tmp_path):
    # The same case run outside this project on the earlier core, at tt and VIN = 2.5 V, gave VOUT
    # from 0.835 to 1.990 V over 320 to 420 us. A window misplaced into the held load, or a load
    # stepped the wrong way, settles near 1.2 V instead.
    cells = Path("netlist/cascode_filter.spice").read_text() + Path(LIMIT_CYCLE).read_text()
    figures = ldo_bench.release(ldo_bench.study_bench("tt", tmp_path, cells=cells), 2.5)
    assert figures["settled"] == 0
    assert figures["late_vout_min_v"] == pytest.approx(0.835, abs=0.04)
    assert figures["late_vout_max_v"] == pytest.approx(1.990, abs=0.04)
    assert figures["outside_until_us"] > ldo_bench.RELEASE_STILL * 1e6


# RELEASE CHECK
def test_pump_capacitors_are_replaced():
    supplies = ldo_bench.SUPPLIES.read_text()
    changed = check.with_pump(supplies, 18e-12)
    assert ".param rdrv = {1/(2*fclk*1.8e-11)}" in changed
    assert changed.replace("1.8e-11", "24e-12") == supplies


def test_bench_circuit_without_its_pump_line_fails():
    with pytest.raises(BenchError):
        check.with_pump("Vin vin 0 dc {vdd}\n", 18e-12)


@pytest.mark.parametrize("cfly", [0.99e-12, 100.1e-12])
def test_pump_capacitor_just_out_of_range_fails(cfly):
    with pytest.raises(BenchError):
        check.with_pump(ldo_bench.SUPPLIES.read_text(), cfly)


def test_unknown_corner_fails(capsys):
    assert check.main(["nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err
