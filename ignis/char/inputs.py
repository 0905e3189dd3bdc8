"""Checks of the characteriser's inputs that come before any simulation: the cells' descriptors and the corners."""

import re
from pathlib import Path

import ignis.cells
from ignis import spec
from ignis.char import CharError, logic, netlist, run, sequential
from ignis.ngspice import model_section, sections

# a corner is named as the kit's libraries name theirs: process, temperature (n for minus) and supply
CORNER_NAME = re.compile(r"(?P<process>[a-z][a-z_]*)_(?P<minus>n?)(?P<temp>\d+)C_(?P<volts>\d+)v(?P<fraction>\d+)")


def check_corners(limits: spec.Spec, models: Path) -> None:
    """Each corner's name gives a section of the model library, its own process, its temperature and its
    supply."""
    found = {name.lower() for name in sections(models)}
    for corner in limits.corners:
        where = f"{limits.path}: corner {corner.name}"
        match = CORNER_NAME.fullmatch(corner.name)
        if not match:
            raise CharError(f"{where}: the name is not of the form tt_025C_1v80")
        named = match["process"]
        if named.lower() not in found:
            raise CharError(f"{where}: no section {named} in {models}, so the kit has no such corner")
        if named.lower() != corner.process.lower():
            raise CharError(f"{where}: the name gives process {named}, the corner {corner.process}")
        temp = float(match["temp"]) * (-1 if match["minus"] else 1)
        if temp != corner.temp:
            raise CharError(f"{where}: the name gives {temp:g} C, the corner {corner.temp:g} C")
        volts = float(f"{match['volts']}.{match['fraction']}")
        if abs(volts - corner.vdd) > 1e-9:
            raise CharError(f"{where}: the name gives {volts:g} V, the corner {corner.vdd:g} V")


def check_cells(entries) -> None:
    """Each cell's descriptor in ignis.cells gives vectors, which its functions, clock and next_state set."""
    for entry in entries:
        try:
            run.vectors(entry)
        except (CharError, logic.FunctionError) as err:
            raise CharError(f"{ignis.cells.__file__}: {err}") from None


def check_models(limits: spec.Spec, models: Path) -> None:
    """Every corner's section can be read from the model library, and its name agrees with it."""
    for process in dict.fromkeys(corner.process for corner in limits.corners):
        model_section(models, process)
    check_corners(limits, models)


def netlists(entries, folder) -> dict[str, Path]:
    """The netlist of each cell in a folder, read and checked."""
    found = {entry.name: Path(folder) / f"{entry.name}.spice" for entry in entries}
    for entry in entries:
        text = netlist.read(found[entry.name], entry.name, entry.ports)
        sequential.check_netlist(entry, text, found[entry.name])
    return found
