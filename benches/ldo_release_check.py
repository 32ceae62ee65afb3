#!/usr/bin/env python3
"""Full load release of ldo_cascode at one corner, beyond the release bench's own case.

Runs the release bench of benches/ldo_bench.py at VIN = 1.5, 1.8, 2.5 and 3.6 V twice on the committed
schematic netlists: released to 0 mA, where only the bleeder loads VOUT, and released to 0.1 mA behind
a VDRV pump of 2 x 18 pF, the plan's flying capacitors, in place of the bench's 2 x 24 pF. Outside
sign-off; `make core-runs` keeps its records in runs/.
"""
import argparse
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from ankpsr.benchcalc import BenchError  # noqa: E402
import ldo_bench  # noqa: E402

VINS = (1.5, 1.8, 2.5, 3.6)
PUMP_LINE = re.compile(r"^\.param rdrv = \{1/\(2\*fclk\*(\S+)\)\}$", re.M)
CASES = (("released to 0 mA", 0.0, None), ("2 x 18 pF VDRV pump", ldo_bench.RELEASE_BASE, 18e-12))


def with_pump(supplies, cfly):
    """The bench circuit with the VDRV pump's flying capacitors at cfly farads each."""
    if len(PUMP_LINE.findall(supplies)) != 1:
        raise BenchError("no single '.param rdrv = {1/(2*fclk*CFLY)}' line in the bench circuit")
    if not 1e-12 <= cfly <= 100e-12:
        raise BenchError(f"a flying capacitor of {cfly:g} F is outside 1 to 100 pF")
    return PUMP_LINE.sub(f".param rdrv = {{1/(2*fclk*{cfly:g})}}", supplies)


def run(corner_name, work):
    supplies = ldo_bench.SUPPLIES.read_text()
    rows = []
    for case, (name, base, cfly) in enumerate(CASES):
        case_supplies = supplies if cfly is None else with_pump(supplies, cfly)
        for vin in VINS:
            bench = ldo_bench.study_bench(corner_name, Path(work, f"case{case}_{vin:g}"), supplies=case_supplies, vdd=vin)
            rows.append((name, vin, ldo_bench.release(bench, vin, base)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ldo_release_check_") as work:
            rows = run(arguments.corner, work)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"FULL LOAD RELEASE AT {arguments.corner} (schematic netlists of {', '.join(ldo_bench.CELLS)})")
    print(f"{'case':<22} {'VIN':>5} {'settled':>8} {'late min (V)':>13} {'late max (V)':>13} {'outside until (us)':>19}")
    for name, vin, figures in rows:
        print(f"{name:<22} {vin:>5.2f} {figures['settled']:>8d} {figures['late_vout_min_v']:>13.4f} "
              f"{figures['late_vout_max_v']:>13.4f} {figures['outside_until_us']:>19.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
