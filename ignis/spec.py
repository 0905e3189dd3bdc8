"""Rows of the locked specification, read with tomllib."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ignis import ROOT, files

SPEC_PATH = ROOT / "signoff" / "ignis.limits.toml"


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    min: float | None = None
    max: float | None = None
    cell: str | None = None
    stretch: bool = False

    def holds(self, value: float) -> bool:
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True


@dataclass(frozen=True)
class Spec:
    kit: str
    gmin: str
    corners: tuple[Corner, ...]
    rows: dict[str, Row]
    path: Path = SPEC_PATH

    def row(self, name: str) -> Row:
        try:
            return self.rows[name]
        except KeyError:
            raise SpecError(f"specification has no row '{name}'") from None

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"specification has no corner '{name}'")


REQUIRED = object()

KINDS = {str: "a string", float: "a number", bool: "true or false", dict: "a table", list: "an array of tables"}


def _options(text: str) -> dict[str, str]:
    pairs = {}
    for word in text.split():
        key, _, value = word.partition("=")
        pairs[key] = value
    return pairs


def _finite(value) -> bool:
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _field(path, where, table, key, kind, default=REQUIRED):
    label = f"{where}: {key}" if where else key
    if key not in table:
        if default is REQUIRED:
            raise SpecError(f"{path}: {label}: missing")
        return default
    value = table[key]
    if kind is float:
        ok = isinstance(value, (int, float)) and not isinstance(value, bool) and _finite(value)
    else:
        ok = isinstance(value, kind)
    if not ok:
        raise SpecError(f"{path}: {label}: expected {KINDS[kind]}, got {value!r}")
    return value


def _tables(path, data, key):
    tables = _field(path, None, data, key, list)
    for index, table in enumerate(tables):
        if not isinstance(table, dict):
            raise SpecError(f"{path}: {key} {index + 1}: expected a table, got {table!r}")
    return tables


def load(path: Path = SPEC_PATH) -> Spec:
    text = files.read_text(path, "specification", SpecError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: {err}") from None

    kit = _field(path, None, data, "kit", str)
    options = _field(path, "spice", _field(path, None, data, "spice", dict), "options", str)
    gmin = _options(options).get("gmin")

    corners = []
    for index, table in enumerate(_tables(path, data, "corner")):
        where = f"corner {index + 1}"
        corners.append(Corner(
            name=_field(path, where, table, "name", str),
            process=_field(path, where, table, "process", str),
            vdd=float(_field(path, where, table, "vdd", float)),
            temp=float(_field(path, where, table, "temp", float)),
        ))

    rows = {}
    for index, table in enumerate(_tables(path, data, "spec")):
        name = _field(path, f"spec {index + 1}", table, "name", str)
        where = f"spec '{name}'"
        if name in rows:
            raise SpecError(f"{path}: {where}: given twice")
        rows[name] = Row(
            name=name,
            figure=_field(path, where, table, "figure", str),
            unit=_field(path, where, table, "unit", str, ""),
            min=_field(path, where, table, "min", float, None),
            max=_field(path, where, table, "max", float, None),
            cell=_field(path, where, table, "cell", str, None),
            stretch=_field(path, where, table, "stretch", bool, False),
        )

    if not corners:
        raise SpecError(f"{path}: no corners")
    if gmin is None:
        raise SpecError(f"{path}: [spice] options set no gmin")
    return Spec(kit=kit, gmin=gmin, corners=tuple(corners), rows=rows, path=Path(path))
