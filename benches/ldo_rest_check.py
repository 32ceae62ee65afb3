#!/usr/bin/env python3
"""Rest transient of ldo_cascode against its loop bench at one corner and load.

The ringing that follows the load kick is read as a damped pair of poles: its frequency from the
spacing of successive extremes, its damping from their decrement, and the phase margin that a
two-pole loop with that damping has. Beside it stand both loops' crossovers and margins from the
same operating point. Outside sign-off; `make core-runs` keeps its records in runs/.
"""
import argparse
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from ankpsr import benchcalc  # noqa: E402
from ankpsr.benchcalc import BenchError  # noqa: E402
import ldo_bench  # noqa: E402


def compare(corner_name, load, work):
    """Figures of the loop bench and of the rest transient from one operating point at VIN = 1.5 V."""
    bench = ldo_bench.study_bench(corner_name, work)
    state = bench.start()
    data = bench.sweep("load", state, "viset", load, ldo_bench.LOAD_STEP)
    nodes = benchcalc.node_voltages(data)
    (outer_ugf, outer_margin, _, _), (inner_ugf, inner_margin, _, _), _ = ldo_bench.loop_breaks(
        bench, load, nodes, ldo_bench.split_inner_loop(bench.cells))
    # The kick's half alone; the first extreme follows the kick's edge, so the ringing is read from the
    # kick's end on.
    times, vout = ldo_bench.until(*ldo_bench.rest_transient(bench, load, nodes), ldo_bench.REST_RELEASE_AT)
    freq, damping = benchcalc.ringing(times, vout, ldo_bench.REST_KICK_AT + ldo_bench.REST_KICK_EDGE)
    settle, swings = ldo_bench.rest_half(times, vout, ldo_bench.REST_KICK_AT, ldo_bench.REST_RELEASE_AT)
    return {"outer_ugf_hz": outer_ugf, "outer_pm_deg": outer_margin, "inner_ugf_hz": inner_ugf,
            "inner_pm_deg": inner_margin, "ring_hz": freq, "ring_damping": damping,
            "ring_pm_deg": benchcalc.margin_of_damping(damping), "settle_us": settle * 1e6, "swings": swings}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--load", type=float, default=0.0, help="load current in A")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ldo_rest_check_") as work:
            figures = compare(arguments.corner, arguments.load, work)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"REST TRANSIENT AGAINST THE LOOP BENCH AT {arguments.corner}, VIN 1.5 V, {arguments.load * 1e3:g} mA "
          f"(schematic netlists of {', '.join(ldo_bench.CELLS)})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
