"""The cells of the library, one generator module a cell, each with draw(template) -> Canvas."""

import importlib
import re
from dataclasses import dataclass, field

from ignis.layout.draw import DEVICES
from ignis.template import MIXED, ROLES, Template


@dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    role: str
    ports: tuple[str, ...]
    directions: dict[str, str] = field(default_factory=dict)
    lef_class: str = "CORE"
    functions: dict[str, str] = field(default_factory=dict)
    switch: str | None = None
    clock: str | None = None
    # clocked cells: the Liberty next_state of the ff group over IQ, the pin that keeps the state, the latch
    # nodes that hold IQ and !IQ in the netlist, and each signal pin's ground where it is not the role's
    state: str | None = None
    retention: str | None = None
    storage: tuple[str, str] | None = None
    grounds: dict[str, str] = field(default_factory=dict)

    @property
    def generator(self):
        return importlib.import_module(f"ignis.cells.{self.name}")


LIBRARY = (
    Cell("tap_1", 1, "tap", ("VPWR", "VGND", "GND"), lef_class="CORE WELLTAP"),
    Cell("ccs_4", 6, "switch", ("SC", "VPWR", "VGND", "GND"), {"SC": "INPUT"}, switch="!SC"),
    Cell("bufv_2", 5, "vigilant", ("A", "X", "VPWR", "VGND", "GND"), {"A": "INPUT", "X": "OUTPUT"},
         functions={"X": "A"}),
    Cell("cpff_1", 18, "retention", ("D", "CK", "SCB", "Q", "VPWR", "VGND", "GND"),
         {"D": "INPUT", "CK": "INPUT", "SCB": "INPUT", "Q": "OUTPUT"}, functions={"Q": "IQ"}, clock="CK",
         state="(D&!SCB) | (IQ&SCB)", retention="SCB", storage=("m", "mb"),
         grounds={"D": "VGND", "CK": "VGND", "SCB": "GND", "Q": "GND"}),
    Cell("fill_1", 1, "fill", ("VPWR", "VGND", "GND"), lef_class="CORE SPACER"),
)

CELLS = tuple(cell.name for cell in LIBRARY)


@dataclass(frozen=True)
class Row:
    """Library cells abutted left to right, signed off as a block with no LEF of its own."""

    name: str
    cells: tuple[str, ...]
    ports: tuple[str, ...]
    directions: dict[str, str] = field(default_factory=dict)

    @property
    def sites(self):
        return sum(cell(name).sites for name in self.cells)

    @property
    def generator(self):
        return importlib.import_module(f"ignis.cells.{self.name}")


# VGND is no port: the row's own ccs_4 switches it, and a port would take the library's 0 V bias past the switch
ROWS = (
    Row("cpff_1_row", ("tap_1", "cpff_1", "ccs_4", "tap_1"), ("D", "CK", "SCB", "Q", "SC", "VPWR", "GND"),
        {"D": "INPUT", "CK": "INPUT", "SCB": "INPUT", "Q": "OUTPUT", "SC": "INPUT"}),
)

DRAWN = CELLS + tuple(entry.name for entry in ROWS)


class UnknownCell(Exception):
    pass


def cell(name: str) -> Cell:
    for entry in LIBRARY:
        if entry.name == name:
            return entry
    raise UnknownCell(f"unknown cell '{name}'; cells are {', '.join(CELLS)}")


def drawn(name: str) -> Cell | Row:
    """A library cell or a row."""
    for entry in ROWS:
        if entry.name == name:
            return entry
    try:
        return cell(name)
    except UnknownCell:
        raise UnknownCell(f"unknown cell '{name}'; cells are {', '.join(DRAWN)}") from None


def generator(name: str):
    return cell(name).generator


def subckt_cards(text: str, name: str) -> list[str]:
    """The cards inside the subcircuit of a cell, continuation lines joined and comments left out."""
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise ValueError(f"{name}: schematic has no subcircuit {name}")
    cards = []
    for line in body.group(0).splitlines()[1:-1]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    return cards


def schematic_devices(text: str, name: str) -> list[tuple[str, str]]:
    """(instance, model) of every transistor in the subcircuit of a cell."""
    return [(instance, model) for instance, model, _ in _transistors(text, name)]


def _transistors(text, name):
    devices = []
    for line in subckt_cards(text, name):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0].upper() not in "XM":
            continue
        model = words[-1]
        if "fet" in model:
            devices.append((words[0], model, words[1:4]))
    return devices


def check_devices(entry: Cell, text: str, tpl: Template) -> None:
    """Each transistor of the schematic is the template's device for the cell's role.

    In a mixed role a device takes the role of the rail on its drain or source; a device on neither rail,
    such as a pass gate, may be either role's.
    """
    roles = MIXED.get(entry.role, {})
    for instance, model, (drain, _, source) in _transistors(text, entry.name):
        kind = DEVICES.get(model, (None,))[0]
        if kind is None:
            raise ValueError(f"{entry.name}: {instance} is {model}, not a device the generators draw")
        if not roles:
            wanted = tpl[ROLES[entry.role][kind]] if kind in ROLES[entry.role] else f"no {kind}fet"
            if model != wanted:
                raise ValueError(f"{entry.name}: {instance} is {model}, but a {entry.role} cell uses {wanted}")
            continue
        on = [roles[rail] for rail in (drain, source) if rail in roles]
        if len(set(on)) > 1:
            raise ValueError(f"{entry.name}: {instance} joins {drain} and {source}")
        choices = on or sorted(set(roles.values()))
        wanted = [tpl[ROLES[role][kind]] for role in choices]
        if model not in wanted:
            where = f"on {drain if drain in roles else source}" if on else "off the rails"
            raise ValueError(f"{entry.name}: {instance} is {model}, but a {'/'.join(choices)} device {where} is "
                             f"{' or '.join(wanted)}")
