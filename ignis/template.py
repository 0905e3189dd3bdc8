"""The ignis_unit template: site, rails, VGND track, wells, tracks and pin grid."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ignis import ROOT, files

TEMPLATE_PATH = ROOT / "template" / "ignis_unit.toml"

NUMBER = "number"
TEXT = "text"

SCHEMA = {
    "site.name": TEXT,
    "site.width": NUMBER,
    "site.height": NUMBER,
    "site.symmetry": TEXT,
    "site.rows": [TEXT],
    "grid.manufacturing": NUMBER,
    "tracks.met1_first": NUMBER,
    "tracks.met1_pitch": NUMBER,
    "tracks.met1_count": int,
    "rails.met1_width": NUMBER,
    "rails.li1_width": NUMBER,
    "vgnd.bottom": NUMBER,
    "vgnd.top": NUMBER,
    "well.nwell_bottom": NUMBER,
    "well.nwell_overhang": NUMBER,
    "well.implant_overhang": NUMBER,
    "well.implant_edge": NUMBER,
    "pins.x_first": NUMBER,
    "pins.x_pitch": NUMBER,
    "pins.rows": [int],
    "pins.gate_row": int,
    "devices.gated_n": TEXT,
    "devices.gated_p": TEXT,
    "devices.vigilant_n": TEXT,
    "devices.vigilant_p": TEXT,
    "devices.ccs": TEXT,
    "ccs.l": NUMBER,
}

# axes a row orientation mirrors
FLIPS = {"N": set(), "FS": {"X"}, "FN": {"Y"}, "S": {"X", "Y"}}
AXES = {"X", "Y", "R90"}

# device of each role, by the kind of transistor
ROLES = {
    "gated": {"n": "devices.gated_n", "p": "devices.gated_p"},
    "vigilant": {"n": "devices.vigilant_n", "p": "devices.vigilant_p"},
    "switch": {"n": "devices.ccs"},
    "tap": {},
    "fill": {},
}

# roles whose cells hold devices of other roles, told apart by the rail each device sits on
MIXED = {"retention": {"VGND": "gated", "GND": "vigilant"}}


class TemplateError(Exception):
    pass


@dataclass(frozen=True)
class Template:
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def width(self):
        return self["site.width"]

    @property
    def height(self):
        return self["site.height"]

    def pin_y(self, row: int) -> float:
        return round(self["tracks.met1_first"] + row * self["tracks.met1_pitch"], 4)

    def pin_x(self, column: int) -> float:
        return round(self["pins.x_first"] + column * self["pins.x_pitch"], 4)

    @property
    def gate_y(self) -> float:
        """Pin row of the poly contacts."""
        return self.pin_y(self["pins.gate_row"])

    @property
    def cell_symmetry(self) -> str:
        """SYMMETRY of a cell: the site's own, and every flip that the rows place it in."""
        axes = set(self["site.symmetry"].split())
        for orientation in self["site.rows"]:
            axes |= FLIPS[orientation]
        return " ".join(sorted(axes))

    def device(self, role: str, kind: str) -> str:
        try:
            return self[ROLES[role][kind]]
        except KeyError:
            raise TemplateError(f"role '{role}' has no {kind}fet") from None


def _finite(value):
    # an integer past the float range would overflow in the grid and track sums below
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _typed(key, value, kind):
    if isinstance(kind, list):
        if not isinstance(value, list) or not value:
            raise TemplateError(f"{key}: expected a non-empty list, got {value!r}")
        for item in value:
            _typed(key, item, kind[0])
        return
    ok = {
        NUMBER: isinstance(value, (int, float)) and not isinstance(value, bool) and _finite(value),
        TEXT: isinstance(value, str),
        int: isinstance(value, int) and not isinstance(value, bool) and _finite(value),
    }[kind]
    if not ok:
        name = {NUMBER: "a number", TEXT: "a string", int: "an integer"}[kind]
        raise TemplateError(f"{key}: expected {name}, got {value!r}")


def _flatten(data):
    values = {}
    for key, kind in SCHEMA.items():
        section, _, name = key.partition(".")
        try:
            value = data[section][name]
        except (KeyError, TypeError):
            raise TemplateError(f"{key}: missing") from None
        _typed(key, value, kind)
        values[key] = value
    return values


def _near(a, b, grid):
    return abs(a - b) < grid / 10


def _on_grid(key, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{key}: {value} is off the {grid} um grid")


def _grid(values):
    grid = values["grid.manufacturing"]
    if grid <= 0:
        raise TemplateError(f"grid.manufacturing: must be positive, got {grid}")
    for key, kind in SCHEMA.items():
        if kind == NUMBER and key != "grid.manufacturing":
            _on_grid(key, values[key], grid)
    if values["site.height"] <= 0 or values["site.width"] <= 0:
        raise TemplateError("site.width: site must have a positive size")


def _site(values):
    # the site LEF is written to <name>.lef, so a name holding a path would land outside the output folder
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", values["site.name"]):
        raise TemplateError(f"site.name: '{values['site.name']}' is not a LEF name (letters, digits and _)")
    for word in values["site.symmetry"].split():
        if word not in AXES:
            raise TemplateError(f"site.symmetry: '{word}' is not one of {', '.join(sorted(AXES))}")
    for orientation in values["site.rows"]:
        if orientation not in FLIPS:
            raise TemplateError(f"site.rows: '{orientation}' is not a row orientation")


def _tracks(values):
    grid = values["grid.manufacturing"]
    width, height = values["site.width"], values["site.height"]

    # li1 columns sit on site centres so that a cell keeps its pins on the tracks in either flip
    if not _near(values["pins.x_pitch"], width, grid):
        raise TemplateError(f"pins.x_pitch: {values['pins.x_pitch']} differs from the site width {width}")
    if not _near(values["pins.x_first"], width / 2, grid):
        raise TemplateError(f"pins.x_first: {values['pins.x_first']} is not the site centre {width / 2:g}")

    # met1 rows repeat with the cell row and are their own mirror image across it
    pitch, count = values["tracks.met1_pitch"], values["tracks.met1_count"]
    if count < 1 or not _near(pitch * count, height, grid):
        raise TemplateError(f"tracks.met1_count: {count} tracks of {pitch} um do not fill the height {height}")
    if not _near(values["tracks.met1_first"], pitch / 2, grid):
        raise TemplateError(f"tracks.met1_first: {values['tracks.met1_first']} is not half the pitch {pitch}")

    for row in values["pins.rows"]:
        if not 0 <= row < count:
            raise TemplateError(f"pins.rows: row {row} lies outside the {count} met1 tracks")
    if values["pins.gate_row"] not in values["pins.rows"]:
        raise TemplateError(f"pins.gate_row: row {values['pins.gate_row']} is not one of pins.rows")


def check_values(values: dict) -> Template:
    _grid(values)
    _site(values)
    _tracks(values)
    return Template(values)


def check(data: dict) -> Template:
    return check_values(_flatten(data))


def load(path: Path = TEMPLATE_PATH) -> Template:
    text = files.read_text(path, "template", TemplateError)
    try:
        return check(tomllib.loads(text))
    except (tomllib.TOMLDecodeError, TemplateError) as err:
        raise TemplateError(f"{path}: {err}") from None
