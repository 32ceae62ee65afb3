import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Follower:
    model: str
    l: float
    finger_w: float
    fingers: int
    rows: int

    @property
    def w_row(self):
        return self.finger_w * self.fingers

    @property
    def w_total(self):
        return self.w_row * self.rows


@dataclass(frozen=True)
class Resistor:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class MimArray:
    model: str
    w: float
    l: float
    units: int


@dataclass(frozen=True)
class CascodeFilter:
    mn_casc: Follower
    rf: Resistor
    cf: MimArray


# FIELDS AND THEIR TYPES
_SECTIONS = {
    "mn_casc": (Follower, {"model": str, "l": float, "finger_w": float, "fingers": int, "rows": int}),
    "rf": (Resistor, {"model": str, "w": float, "l": float}),
    "cf": (MimArray, {"model": str, "w": float, "l": float, "units": int}),
}

_MODELS = {"mn_casc": {"sg13_hv_nmos"}, "rf": {"rhigh", "rppd"}, "cf": {"cap_cmim"}}


def _field(section, key, kind, value):
    where = f"[{section}] {key}"
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SizingError(f"{where}: expected a name, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: expected a number, got {value!r}")
    if kind is int and not isinstance(value, int):
        raise SizingError(f"{where}: expected a whole number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: must be positive, got {value!r}")
    return kind(value)


def parse_cascode_filter(text, source="sizing"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{source}: not TOML: {error}") from None

    parts = {}
    for section, (cls, fields) in _SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingError(f"{source}: section [{section}] is missing")
        unknown = sorted(set(table) - set(fields))
        if unknown:
            raise SizingError(f"{source}: [{section}] has unknown keys {unknown}")
        missing = [key for key in fields if key not in table]
        if missing:
            raise SizingError(f"{source}: [{section}] lacks {missing}")
        values = {key: _field(section, key, kind, table[key]) for key, kind in fields.items()}
        if values["model"] not in _MODELS[section]:
            raise SizingError(f"{source}: [{section}] model {values['model']!r} is not one of {sorted(_MODELS[section])}")
        parts[section] = cls(**values)

    extra = sorted(set(data) - set(_SECTIONS))
    if extra:
        raise SizingError(f"{source}: unknown sections {extra}")
    return CascodeFilter(**parts)


def read_toml(path):
    """The tables of a TOML file, or a SizingError that names the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML: {error}") from None


def load_cascode_filter(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read: {error.strerror}") from None
    return parse_cascode_filter(text, str(path))
