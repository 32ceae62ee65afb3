import argparse
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import jinja2

from ankpsr.sizing import SizingError, load_cascode_filter

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "templates"
TEMPLATE = "cascode_filter.sch.j2"
PDK = "ihp-sg13g2"

PIN_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym"}
ABSOLUTE_PATH = re.compile(r"(?:^|[\s=\"'{(])/[\w.~-]")
DATE_OR_TIME = re.compile(r"\b(?:19|20)\d\d-\d\d-\d\d\b|\b\d\d?:\d\d:\d\d\b")
INSTANCE = re.compile(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*)\}$")


class NetlistError(RuntimeError):
    pass


def _decimal(value):
    return format(Decimal(f"{value:.12g}").normalize(), "f")


def _shown(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


# SCHEMATIC FROM SIZING
def render(sizing_path, out_path):
    sizing = load_cascode_filter(sizing_path)
    mos, res, cap = sizing.mn_casc, sizing.rf, sizing.cf

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    text = environment.get_template(TEMPLATE).render(
        sizing=_shown(sizing_path),
        template=_shown(TEMPLATES / TEMPLATE),
        mos={"model": mos.model, "w": _decimal(mos.w_row), "l": _decimal(mos.l), "ng": mos.fingers, "m": mos.rows},
        res={"model": res.model, "w": _decimal(res.w), "l": _decimal(res.l)},
        cap={"model": cap.model, "w": _decimal(cap.w), "l": _decimal(cap.l), "m": cap.units},
    )

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


# NETLIST CLEAN-UP
def _devices(sch_text):
    names = []
    for line in sch_text.splitlines():
        found = INSTANCE.match(line)
        if not found or Path(found.group(1)).name in PIN_SYMBOLS:
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+)", found.group(2)))
        names.append(attributes.get("spiceprefix", "") + attributes.get("name", "?"))
    return names


def finish(raw, source, sch_text):
    lines = raw.splitlines()
    if not lines or not lines[0].startswith("** sch_path: "):
        raise NetlistError(f"netlist of {source} does not start with the sch_path line")
    lines[0] = f"** written by xschem from {source} by make netlist"

    cell = Path(source).stem
    subckt = [line for line in lines if line.lower().startswith(".subckt ")]
    if len(subckt) != 1 or subckt[0].split()[1] != cell:
        raise NetlistError(f"netlist of {source} must hold exactly one .subckt {cell}, found {subckt}")
    if ".ends" not in (line.strip().lower() for line in lines):
        raise NetlistError(f"netlist of {source} has no .ends")

    for number, line in enumerate(lines, 1):
        if "IS MISSING" in line:
            raise NetlistError(f"netlist of {source} line {number}: {line.strip()}")
        if ABSOLUTE_PATH.search(line):
            raise NetlistError(f"netlist of {source} line {number} holds an absolute path: {line.strip()}")
        if DATE_OR_TIME.search(line):
            raise NetlistError(f"netlist of {source} line {number} holds a date or time: {line.strip()}")

    written = {line.split()[0] for line in lines[1:] if line.strip() and line[0] not in "*.+"}
    absent = [name for name in _devices(sch_text) if name not in written]
    if absent:
        raise NetlistError(f"netlist of {source} lacks devices {absent}")
    return "\n".join(lines) + "\n"


# XSCHEM BATCH RUN
def netlist(sch_path, out_path, source=None):
    sch_path = Path(sch_path)
    out_path = Path(out_path)
    if not sch_path.is_file():
        raise NetlistError(f"{sch_path}: no such schematic")
    xschem = shutil.which("xschem")
    if xschem is None:
        raise NetlistError("xschem is not on PATH")
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = pdk_root / PDK / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile}: kit xschemrc not found")

    # Run in a HOME of our own below the build folder, so a personal
    # ~/.xschem/xschemrc cannot change the netlist. Its .xschem folder is made
    # first because without one some runs exit 1 and write no netlist.
    scratch = (out_path.parent / "xschem").resolve()
    (scratch / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    raw_path = scratch / out_path.name
    raw_path.unlink(missing_ok=True)

    environment = dict(os.environ, HOME=str(scratch / "home"), PWD=str(scratch), PDK_ROOT=str(pdk_root), PDK=PDK)
    environment.pop("XSCHEM_USER_LIBRARY_PATH", None)
    command = [
        xschem, "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0",
        "-o", str(scratch), "-N", raw_path.name,
        str(sch_path.resolve()),
    ]
    run = subprocess.run(command, cwd=scratch, env=environment, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    if run.returncode != 0 or not raw_path.is_file():
        raise NetlistError(f"xschem exited {run.returncode} on {sch_path} without a netlist:\n{run.stderr.strip()}")

    text = finish(raw_path.read_text(), source or os.path.relpath(sch_path), sch_path.read_text())
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ankpsr.schematic")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("render", help="write the xschem schematic from the sizing file")
    step.add_argument("sizing")
    step.add_argument("sch")
    step = steps.add_parser("netlist", help="netlist the schematic with xschem in batch")
    step.add_argument("sch")
    step.add_argument("spice")
    step.add_argument("--as", dest="source", help="schematic name written into the netlist's first line")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "render":
            render(arguments.sizing, arguments.sch)
        else:
            netlist(arguments.sch, arguments.spice, arguments.source)
    except (SizingError, NetlistError, jinja2.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
