#!/usr/bin/env python3
"""PSRR of ldo_cascode split into its paths at one corner, or against MN_CASC's VDS target.

Runs the psrr bench of benches/ldo_bench.py four times on the committed schematic netlists: intact,
with VBST free of VIN's ripple, with the pass gate frozen at ac ground, and with RF shorted as the
short_filter_resistor fault does. With --vds it runs the intact core once for each VDS target of
the VSW replica instead. Outside sign-off; `make core-runs` keeps its records in runs/.
"""
import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from ankpsr.benchcalc import BenchError  # noqa: E402
import ldo_bench  # noqa: E402


RF_LINE = re.compile(r"^XR1 VBST VG VSS rhigh .*$", re.M)
VBST_LINE = "Ebst bsrc vin vsw 0 1"
VDS_LINE = re.compile(r"^Vrs vin vrs dc \S+$", re.M)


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


def with_vds(supplies, vds):
    """The bench circuit with the VSW replica held at vds volts of VDS."""
    if len(VDS_LINE.findall(supplies)) != 1:
        raise BenchError("no single 'Vrs vin vrs dc' line for the replica's VDS in the bench circuit")
    if not 0 < vds < 0.5:
        raise BenchError(f"a VDS target of {vds:g} V is outside 0 to 0.5 V")
    return VDS_LINE.sub(f"Vrs vin vrs dc {vds:g}", supplies)


def run_vds(corner_name, work, targets):
    """(target, VIN - VINT at 10 mA, least PSRR, its frequency) for each VDS target."""
    supplies = ldo_bench.SUPPLIES.read_text()
    rows = []
    for index, vds in enumerate(targets):
        bench = ldo_bench.study_bench(corner_name, Path(work, f"vds{index}"), supplies=with_vds(supplies, vds))
        figures = ldo_bench.psrr(bench, 1.5)
        rows.append((vds, 1.5 - figures["vint_v"], figures["psrr_min_db"], figures["psrr_min_hz"]))
    return rows


def run(corner_name, work):
    cells = ldo_bench.committed_cells()
    supplies = ldo_bench.SUPPLIES.read_text()
    rows = []
    for index, (name, case_cells, case_supplies) in enumerate(variants(cells, supplies)):
        bench = ldo_bench.study_bench(corner_name, Path(work, f"case{index}"), case_cells, case_supplies)
        figures = ldo_bench.psrr(bench, 1.5)
        rows.append((name, figures["psrr_min_db"], figures["psrr_min_hz"], figures["psrr_1meg_db"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner")
    parser.add_argument("--vds", help="VDS targets of the VSW replica in V, separated by commas")
    arguments = parser.parse_args(argv)
    try:
        targets = [float(item) for item in arguments.vds.split(",")] if arguments.vds else None
        with tempfile.TemporaryDirectory(prefix="ldo_psrr_split_") as work:
            rows = run_vds(arguments.corner, work, targets) if targets else run(arguments.corner, work)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cells = ", ".join(ldo_bench.CELLS)
    if targets:
        print(f"PSRR AGAINST MN_CASC'S VDS TARGET AT {arguments.corner}, VIN 1.5 V, 10 mA (schematic netlists of {cells})")
        print(f"{'target mV':>9}  {'VIN-VINT mV':>11}  {'least dB':>8}  {'at Hz':>9}")
        for target, vds, least, at in rows:
            print(f"{target * 1e3:9.1f}  {vds * 1e3:11.1f}  {least:8.1f}  {at:9.3g}")
        return 0
    print(f"PSRR SPLIT AT {arguments.corner}, VIN 1.5 V, 10 mA (schematic netlists of {cells})")
    print(f"{'case':>20}  {'least dB':>8}  {'at Hz':>9}  {'1 MHz dB':>8}")
    for name, least, at, one_meg in rows:
        print(f"{name:>20}  {least:8.1f}  {at:9.3g}  {one_meg:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
