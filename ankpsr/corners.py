import math
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff")
PASSIVE_CASES = ("typ", "bcs", "wcs")
MODEL_FOLDER = "ihp-sg13g2/libs.tech/ngspice/models"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    vdd: float | None = None
    params: dict = field(default_factory=dict)


def _read(path, chain):
    path = Path(path)
    if path.resolve() in chain:
        raise CornerError(f"{path}: includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise CornerError(f"{path}: cannot read: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not TOML: {error}") from None
    return data


def _entries(path, root, chain=()):
    """[[corner]] tables of a configuration, those of its included files first."""
    data = _read(path, chain)
    chain = (*chain, Path(path).resolve())

    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise CornerError(f"{path}: include must be a path or a list of paths")

    found = []
    for item in includes:
        found += _entries(Path(root, item), root, chain)

    own = data.get("corner", [])
    if not isinstance(own, list) or not all(isinstance(entry, dict) for entry in own):
        raise CornerError(f"{path}: corner is not a list of [[corner]] tables")
    found += [(path, entry) for entry in own]
    return found


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _corner(path, entry):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise CornerError(f"{path}: a [[corner]] has no name")
    where = f"{path}: corner {name}"

    for key in ("process", "temp"):
        if key not in entry:
            raise CornerError(f"{where} has no {key}")
    if entry["process"] not in PROCESSES:
        raise CornerError(f"{where}: process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    if not _number(entry["temp"]):
        raise CornerError(f"{where}: temp {entry['temp']!r} is not a number of degrees C")

    cases = {}
    for part in ("res", "cap", "hbt"):
        cases[part] = entry.get(part, "typ")
        if cases[part] not in PASSIVE_CASES:
            raise CornerError(f"{where}: {part} {cases[part]!r} is not one of {', '.join(PASSIVE_CASES)}")

    vdd = entry.get("vdd")
    if vdd is not None and not _number(vdd):
        raise CornerError(f"{where}: vdd {vdd!r} is not a number of volts")
    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise CornerError(f"{where}: params is not a table")

    return Corner(name=name, process=entry["process"], temp=float(entry["temp"]), vdd=vdd, params=dict(params), **cases)


def load(config_path, root="."):
    """Corners of a signoff configuration. Included paths are taken from the project root, as signoff does."""
    corners = []
    for path, entry in _entries(config_path, root):
        corner = _corner(path, entry)
        if any(other.name == corner.name for other in corners):
            raise CornerError(f"{path}: corner {corner.name} is given twice")
        corners.append(corner)
    if not corners:
        raise CornerError(f"{config_path}: no [[corner]] tables")
    return corners


def find(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r}; the configuration has {', '.join(corner.name for corner in corners)}")


def header(corner):
    """Model and temperature lines, in the form of signoff's own decks."""
    folder = f"{os.environ.get('PDK_ROOT') or '/opt/pdk'}/{MODEL_FOLDER}"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [
        ("MOSlv", f"mos_{corner.process}"),
        ("MOShv", f"mos_{corner.process}"),
        ("RES", f"res_{corner.res}"),
        ("CAP", f"cap_{corner.cap}"),
        ("HBT", f"hbt_{corner.hbt}"),
        ("DIO", f"dio_{diode}"),
    ]
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"
