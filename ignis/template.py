"""The ignis_unit template: site, rails, VGND track, wells and pin grid."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ignis import ROOT
from ignis.layout.rules import RULES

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
    "pins.y_first": NUMBER,
    "pins.y_pitch": NUMBER,
    "pins.rows": [int],
    "devices.gated_n": TEXT,
    "devices.gated_p": TEXT,
    "devices.vigilant_n": TEXT,
    "devices.vigilant_p": TEXT,
    "devices.ccs": TEXT,
    "ccs.l": NUMBER,
}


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
        return round(self["pins.y_first"] + row * self["pins.y_pitch"], 4)

    def pin_x(self, column: int) -> float:
        return round(self["pins.x_first"] + column * self["pins.x_pitch"], 4)


def _typed(key, value, kind):
    if isinstance(kind, list):
        if not isinstance(value, list) or not value:
            raise TemplateError(f"{key}: expected a non-empty list, got {value!r}")
        for item in value:
            _typed(key, item, kind[0])
        return
    ok = {
        NUMBER: isinstance(value, (int, float)) and not isinstance(value, bool),
        TEXT: isinstance(value, str),
        int: isinstance(value, int) and not isinstance(value, bool),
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


def _on_grid(key, value, grid):
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise TemplateError(f"{key}: {value} is off the {grid} um grid")


def _clearance(values):
    """Checks of the template against the drawing rules."""
    half_rail = values["rails.met1_width"] / 2
    height = values["site.height"]
    space = RULES.m1_space

    if values["vgnd.top"] - values["vgnd.bottom"] < RULES.m1_width:
        raise TemplateError("vgnd.top: VGND track narrower than the met1 minimum width")
    if values["vgnd.bottom"] - half_rail < space - 1e-9:
        raise TemplateError(
            f"vgnd.bottom: {values['vgnd.bottom'] - half_rail:.3f} um from the GND rail, "
            f"under the met1 spacing of {space} um"
        )

    # met1 shapes a router will add at a pin: an mcon pad and a via pad
    mcon_pad = RULES.mcon_width / 2 + RULES.mcon_m1_enclosure[0]
    via_pad = RULES.via_width / 2 + RULES.via_m1_enclosure[0]
    reach = max(mcon_pad, via_pad)
    blocked = [
        ("GND rail", -half_rail, half_rail),
        ("VGND track", values["vgnd.bottom"], values["vgnd.top"]),
        ("VPWR rail", height - half_rail, height + half_rail),
    ]
    for row in values["pins.rows"]:
        y = values["pins.y_first"] + row * values["pins.y_pitch"]
        if not 0 < y < height:
            raise TemplateError(f"pins.rows: row {row} (y = {y:.3f}) lies outside the cell")
        for name, low, high in blocked:
            gap = max(low - (y + reach), (y - reach) - high)
            if gap < space - 1e-9:
                raise TemplateError(
                    f"pins.rows: a pad on row {row} (y = {y:.3f}) comes {gap:.3f} um from the "
                    f"{name}, under the met1 spacing of {space} um"
                )

    nwell = values["well.nwell_bottom"]
    if not values["vgnd.top"] < nwell < height:
        raise TemplateError("well.nwell_bottom: nwell edge must lie between the VGND track and the top edge")
    if height + values["well.nwell_overhang"] - nwell < RULES.nwell_width - 1e-9:
        raise TemplateError("well.nwell_bottom: nwell narrower than its minimum width")


def check(data: dict) -> Template:
    values = _flatten(data)
    grid = values["grid.manufacturing"]
    for key, kind in SCHEMA.items():
        if kind == NUMBER and key != "grid.manufacturing":
            _on_grid(key, values[key], grid)
    if values["site.height"] <= 0 or values["site.width"] <= 0:
        raise TemplateError("site.width: site must have a positive size")
    _clearance(values)
    return Template(values)


def load(path: Path = TEMPLATE_PATH) -> Template:
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: template not found") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"{path}: {err}") from None
    return check(data)
