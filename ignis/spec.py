"""Rows of the locked specification, read with tomllib."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ignis import ROOT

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


def _options(text: str) -> dict[str, str]:
    pairs = {}
    for word in text.split():
        key, _, value = word.partition("=")
        pairs[key] = value
    return pairs


def load(path: Path = SPEC_PATH) -> Spec:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: specification not found") from None
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: {err}") from None

    try:
        corners = tuple(
            Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in data["corner"]
        )
        rows = {}
        for r in data["spec"]:
            rows[r["name"]] = Row(
                name=r["name"],
                figure=r["figure"],
                unit=r.get("unit", ""),
                min=r.get("min"),
                max=r.get("max"),
                cell=r.get("cell"),
                stretch=r.get("stretch", False),
            )
        gmin = _options(data["spice"]["options"]).get("gmin")
        kit = data["kit"]
    except (KeyError, TypeError, ValueError) as err:
        raise SpecError(f"{path}: missing or malformed entry {err}") from None

    if not corners:
        raise SpecError(f"{path}: no corners")
    if gmin is None:
        raise SpecError(f"{path}: [spice] options set no gmin")
    return Spec(kit=kit, gmin=gmin, corners=corners, rows=rows)
