import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import jinja2

from ankpsr.sizing import SizingError, load_cascode_filter, read_toml

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "templates"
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


# DEVICES OF LDO_CASCODE
# The template fixes each device's kind, so a sizing entry may only pick among the kind's models.
LDO_DEVICES = {
    "nmos": "MP NB0 NB1 NB2 NB2b NB3 N1 N2 RP RS NSD NSP DN DNC SN SNC MND MN1 CM CD",
    "pmos": "PTD PT P1 P2 FO FB PD PU1 BUF PS PSN PSP DP SP MZD MZ1",
    "resistor": "RFB RPF RSF R1 R2 RB",
    "mim": "CA CPT CFB CVO CPF CSF CZ CFF CMM CDM",
}

_KINDS = {
    "nmos": ({"sg13_hv_nmos"}, {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "pmos": ({"sg13_hv_pmos"}, {"w": "size", "l": "size", "ng": "count", "m": "count"}),
    "resistor": ({"rhigh", "rppd"}, {"w": "size", "l": "size", "b": "bends"}),
    "mim": ({"cap_cmim"}, {"w": "size", "l": "size", "m": "count"}),
}


def _value(where, limit, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: expected a number, got {value!r}")
    if limit == "size":
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{where}: must be positive, got {value!r}")
        return _decimal(value)
    if not isinstance(value, int):
        raise SizingError(f"{where}: expected a whole number, got {value!r}")
    least = 0 if limit == "bends" else 1
    if value < least:
        raise SizingError(f"{where}: must be at least {least}, got {value!r}")
    return value


def _device(source, name, kind, entry):
    where = f"{source}: [schematic.{name}]"
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: expected a table of model and sizes, got {entry!r}")
    models, limits = _KINDS[kind]
    unknown = sorted(set(entry) - set(limits) - {"model"})
    if unknown:
        raise SizingError(f"{where}: unknown keys {unknown}")
    missing = [key for key in ("model", *limits) if key not in entry]
    if missing:
        raise SizingError(f"{where}: lacks {missing}")
    if entry["model"] not in models:
        raise SizingError(f"{where}: model {entry['model']!r} is not one of {sorted(models)}")
    device = {key: _value(f"{where} {key}", limit, entry[key]) for key, limit in limits.items()}
    return dict(device, model=entry["model"], kind=kind)


def load_ldo_cascode(sizing_path):
    """Devices of the [schematic] section by instance name, each with its model and sizes as text."""
    source = Path(sizing_path)
    data = read_toml(source)
    section = data.get("schematic")
    if not isinstance(section, dict):
        raise SizingError(f"{source}: section [schematic] is missing")

    kinds = {name: kind for kind, names in LDO_DEVICES.items() for name in names.split()}
    unknown = sorted(set(section) - set(kinds))
    if unknown:
        raise SizingError(f"{source}: [schematic] has entries for no device of ldo_cascode: {unknown}")

    # Each entry given is checked before the list is checked for gaps, so a
    # bad value is reported by its key even in a file of one entry.
    devices = {name: _device(source, name, kinds[name], entry) for name, entry in section.items()}
    missing = [name for name in kinds if name not in devices]
    if missing:
        raise SizingError(f"{source}: [schematic] lacks entries for {missing}")
    return devices


# SCHEMATIC FROM SIZING
def _cascode_filter(sizing_path):
    sizing = load_cascode_filter(sizing_path)
    mos, res, cap = sizing.mn_casc, sizing.rf, sizing.cf
    return {
        "mos": {"model": mos.model, "w": _decimal(mos.w_row), "l": _decimal(mos.l), "ng": mos.fingers, "m": mos.rows},
        "res": {"model": res.model, "w": _decimal(res.w), "l": _decimal(res.l)},
        "cap": {"model": cap.model, "w": _decimal(cap.w), "l": _decimal(cap.l), "m": cap.units},
    }


def _ldo_cascode(sizing_path):
    return {"devices": load_ldo_cascode(sizing_path)}


_CONTEXT = {"cascode_filter": _cascode_filter, "ldo_cascode": _ldo_cascode}
CELLS = tuple(_CONTEXT)


def cell_of(sizing_path):
    """The cell a sizing file sizes, told by its sections."""
    data = read_toml(sizing_path)
    if "schematic" in data:
        return "ldo_cascode"
    if "mn_casc" in data:
        return "cascode_filter"
    raise SizingError(f"{sizing_path}: neither [schematic] nor [mn_casc], so it sizes no cell with a schematic")


def render(sizing_path, out_path, cell=None):
    cell = cell or cell_of(sizing_path)
    if cell not in _CONTEXT:
        raise SizingError(f"no schematic template for cell {cell!r}, only for {list(CELLS)}")
    context = _CONTEXT[cell](sizing_path)

    template = f"{cell}.sch.j2"
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
        autoescape=False,
    )
    text = environment.get_template(template).render(
        sizing=_shown(sizing_path), template=_shown(TEMPLATES / template), **context)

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
    scratch = (out_path.parent / "xschem" / out_path.stem).resolve()
    (scratch / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    raw_path = scratch / out_path.name
    raw_path.unlink(missing_ok=True)

    # Symbols of our own cells (cascode_filter in ldo_cascode) are found
    # beside the schematic, because the kit's xschemrc appends this folder.
    environment = dict(os.environ, HOME=str(scratch / "home"), PWD=str(scratch), PDK_ROOT=str(pdk_root), PDK=PDK,
                       XSCHEM_USER_LIBRARY_PATH=str(sch_path.parent.resolve()))

    # split_files writes each subcircuit below the top into a file of its own
    # beside the raw netlist. Only the top is kept, since every cell has its
    # own committed netlist.
    command = [
        xschem, "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set split_files 1",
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
    step.add_argument("--cell", choices=CELLS, help="cell to draw; by default told by the sizing file's sections")
    step = steps.add_parser("netlist", help="netlist the schematic with xschem in batch")
    step.add_argument("sch")
    step.add_argument("spice")
    step.add_argument("--as", dest="source", help="schematic name written into the netlist's first line")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "render":
            render(arguments.sizing, arguments.sch, arguments.cell)
        else:
            netlist(arguments.sch, arguments.spice, arguments.source)
    except (SizingError, NetlistError, jinja2.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
