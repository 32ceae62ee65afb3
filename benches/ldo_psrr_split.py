#!/usr/bin/env python3
"""PSRR of ldo_cascode split into its paths at one corner, beside the stage-1 model's figures.

Runs the psrr bench of benches/ldo_bench.py four times on the committed schematic netlists: intact,
with VBST free of VIN's ripple, with the pass gate frozen at ac ground, and with RF shorted as the
short_filter_resistor fault does. Outside sign-off; `make core-runs` keeps its record in runs/.
"""
import argparse
import importlib.util
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ankpsr import corners  # noqa: E402
from ankpsr.benchcalc import BenchError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("ldo_bench", ROOT / "benches" / "ldo_bench.py")
ldo_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ldo_bench)

CONFIG = "signoff/ldo_cascode.toml"
CELLS = ("netlist/cascode_filter.spice", "netlist/ldo_cascode.spice")
RF_LINE = re.compile(r"^XR1 VBST VG VSS rhigh .*$", re.M)
VBST_LINE = "Ebst bsrc vin vsw 0 1"


def variants(cells, supplies):
    """(name, cells, supplies) of each case of the split."""
    if not RF_LINE.search(cells):
        raise BenchError("no RF line (XR1 VBST VG VSS rhigh) in cascode_filter to short")
    if VBST_LINE not in supplies:
        raise BenchError(f"no '{VBST_LINE}' in the bench circuit")
    frozen = cells.replace("\n.ends ldo_cascode", "\n.ends").split("\n")
    core = next(i for i, line in enumerate(frozen) if line.startswith(".subckt ldo_cascode"))
    end = next(i for i in range(core, len(frozen)) if frozen[i].strip().lower() == ".ends")
    frozen.insert(end, "Cfrozen VPG VSS 1")
    quiet = supplies.replace(VBST_LINE, "Vinq vinq 0 dc {vdd}\nEbst bsrc vinq vsw 0 1")
    return [
        ("intact", cells, supplies),
        ("VBST free of ripple", cells, quiet),
        ("pass gate frozen", "\n".join(frozen), supplies),
        ("RF shorted", RF_LINE.sub("R1 VBST VG 1e-3", cells), supplies),
    ]


def run(corner_name, work):
    corner = corners.find(corners.load(ROOT / CONFIG, root=ROOT), corner_name)
    params = dict(corner.params, vdd=1.5)
    header = corners.header(corner) + "\n" + "\n".join(f".param {k}={v}" for k, v in params.items()) + "\n"
    cells = "".join((ROOT / path).read_text() for path in CELLS)
    supplies = ldo_bench.SUPPLIES.read_text()
    rows = []
    for index, (name, case_cells, case_supplies) in enumerate(variants(cells, supplies)):
        folder = Path(work, f"case{index}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(case_cells)
        bench = ldo_bench.Bench(folder, folder / "header.spice", folder / "cells.spice", corner.temp, params["ibias"])
        bench.supplies = case_supplies
        figures = ldo_bench.psrr(bench, 1.5)
        rows.append((name, figures["psrr_min_db"], figures["psrr_min_hz"], figures["psrr_1meg_db"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    arguments = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="ldo_psrr_split_") as work:
            rows = run(arguments.corner, work)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"PSRR SPLIT AT {arguments.corner}, VIN 1.5 V, 10 mA (schematic netlists of {', '.join(CELLS)})")
    print(f"{'case':>20}  {'least dB':>8}  {'at Hz':>9}  {'1 MHz dB':>8}")
    for name, least, at, one_meg in rows:
        print(f"{name:>20}  {least:8.1f}  {at:9.3g}  {one_meg:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
