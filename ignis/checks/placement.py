"""Placement of ccs_4 switches and tap_1 taps in the rows of a DEF or OpenROAD ODB design."""

import argparse
import bisect
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ignis import files, template
from ignis.cells import CELLS, LIBRARY, UnknownCell, cell, subckt_cards
from ignis.template import ROLES, TEMPLATE_PATH, Template, TemplateError

COMMAND = "python -m ignis.checks.placement"
OPENROAD = "openroad"
TIMEOUT = 600

ORIENTATIONS = ("N", "FS", "FN", "S")
PLACED = {"PLACED", "FIXED", "FIRM"}
STATUSES = PLACED | {"UNPLACED", "COVER"}
PASSIVE = {"tap", "fill"}

# DEF sections whose statements must not be read as top-level ROW or UNITS
SECTIONS = {
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTMASKSHIFT",
    "COMPONENTS", "PINS", "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS",
    "SCANCHAINS", "GROUPS",
}
TOKEN = re.compile(r'"[^"]*"|\S+')


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    y: int
    start: int
    end: int
    line: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    x: int
    y: int
    orientation: str
    line: int


@dataclass(frozen=True)
class Design:
    label: str
    units: int
    rows: tuple[Row, ...]
    components: tuple[Component, ...]


@dataclass(frozen=True)
class Placed:
    component: Component
    role: str
    start: int
    end: int


@dataclass(frozen=True)
class Run:
    start_um: float
    end_um: float
    cells: int
    logic: bool
    switches: int
    ccs_um: float | None
    tap_um: float


@dataclass(frozen=True)
class RowReach:
    name: str
    runs: tuple[Run, ...] = ()

    @property
    def cells(self) -> int:
        return sum(run.cells for run in self.runs)

    @property
    def logic(self) -> bool:
        return any(run.logic for run in self.runs)

    @property
    def switches(self) -> int:
        return sum(run.switches for run in self.runs)

    @property
    def unswitched(self) -> tuple[Run, ...]:
        return tuple(run for run in self.runs if run.logic and not run.switches)

    @property
    def ccs_um(self) -> float | None:
        reaches = [run.ccs_um for run in self.runs if run.ccs_um is not None]
        return max(reaches) if reaches else None

    @property
    def tap_um(self) -> float | None:
        return max((run.tap_um for run in self.runs), default=None)


@dataclass(frozen=True)
class Figures:
    rows_without_ccs: int
    ccs_reach_um: float
    tap_reach_um: float


@dataclass(frozen=True)
class Result:
    label: str
    rows: tuple[RowReach, ...]
    figures: Figures


# DEF text

def statements(text: str, label: str) -> list[tuple[int, list[str]]]:
    """(first line, words) of every statement; an END line is a statement of its own."""
    found, words, first = [], [], 0
    for number, line in enumerate(text.splitlines(), 1):
        for word in TOKEN.findall(line):
            if word.startswith("#"):
                break
            if not words:
                first = number
            if word == ";":
                found.append((first, words))
                words = []
            elif words == ["END"]:
                found.append((first, ["END", word]))
                words = []
            else:
                words.append(word)
    if words:
        raise PlacementError(f"{label}:{first}: statement '{' '.join(words[:4])} ...' has no closing ';'")
    return found


def _integer(word: str, where: str, what: str) -> int:
    try:
        return int(word)
    except ValueError:
        raise PlacementError(f"{where}: {what} '{word}' is not an integer") from None


def _row(words: list[str], where: str, line: int) -> Row:
    shape = len(words) >= 13 and words[6] == "DO" and words[8] == "BY" and words[10] == "STEP"
    if not shape or (len(words) > 13 and words[13] != "+"):
        raise PlacementError(f"{where}: ROW does not read as 'ROW name site x y orientation DO nx BY ny STEP sx sy'")
    name, orientation = words[1], words[5]
    x, y = _integer(words[3], where, "row x"), _integer(words[4], where, "row y")
    count, lines = _integer(words[7], where, "DO"), _integer(words[9], where, "BY")
    step = _integer(words[11], where, "STEP")
    _integer(words[12], where, "STEP")

    if orientation not in ORIENTATIONS:
        raise PlacementError(f"{where}: row {name} is {orientation}, rows must be one of {', '.join(ORIENTATIONS)}")
    if lines != 1:
        raise PlacementError(f"{where}: row {name} is BY {lines}, only single horizontal rows (BY 1) are read")
    if count < 1 or step < 1:
        raise PlacementError(f"{where}: row {name} has no extent (DO {count} STEP {step})")
    return Row(name, y, x, x + count * step, line)


def _component(words: list[str], where: str, line: int) -> Component:
    if len(words) < 3 or "+" in words[1:3] or (len(words) > 3 and words[3] != "+"):
        raise PlacementError(f"{where}: component does not read as '- name master + ...'")
    name, master = words[1], words[2]

    fields = []
    for word in words[3:]:
        if word == "+":
            fields.append([])
        else:
            fields[-1].append(word)
    places = [field for field in fields if field and field[0] in STATUSES]
    if len(places) != 1:
        amount = "no" if not places else "more than one"
        raise PlacementError(f"{where}: component {name} has {amount} placement")

    place = places[0]
    if place[0] not in PLACED:
        raise PlacementError(f"{where}: component {name} is {place[0]}, not placed in a row")
    if len(place) != 6 or place[1] != "(" or place[4] != ")":
        raise PlacementError(f"{where}: placement of {name} does not read as '{place[0]} ( x y ) orientation'")
    x, y = _integer(place[2], where, f"x of {name}"), _integer(place[3], where, f"y of {name}")
    orientation = place[5]
    if orientation not in ORIENTATIONS:
        raise PlacementError(f"{where}: component {name} is placed {orientation}, "
                             f"cells in rows must be one of {', '.join(ORIENTATIONS)}")
    return Component(name, master, x, y, orientation, line)


def parse(text: str, label: str = "design") -> Design:
    units, rows, components = None, [], []
    section, declared, seen, ended = None, None, False, False

    for line, words in statements(text, label):
        where = f"{label}:{line}"
        head = words[0] if words else ""

        if ended:
            raise PlacementError(f"{where}: '{' '.join(words[:3])}' after END DESIGN")

        if section == "COMPONENTS" and head == "-":
            components.append(_component(words, where, line))
            continue
        if section == "COMPONENTS" and words != ["END", "COMPONENTS"]:
            raise PlacementError(f"{where}: '{' '.join(words[:3])}' in COMPONENTS is not a component")
        if section is not None:
            if words == ["END", section]:
                section = None
            continue

        if head in SECTIONS:
            section = head
            if head == "COMPONENTS":
                if seen:
                    raise PlacementError(f"{where}: second COMPONENTS section")
                if len(words) != 2:
                    raise PlacementError(f"{where}: COMPONENTS does not read as 'COMPONENTS count'")
                declared, seen = _integer(words[1], where, "component count"), True
        elif head == "UNITS":
            if len(words) != 4 or words[1:3] != ["DISTANCE", "MICRONS"]:
                raise PlacementError(f"{where}: UNITS does not read as 'UNITS DISTANCE MICRONS n'")
            units = _integer(words[3], where, "UNITS")
            if units < 1:
                raise PlacementError(f"{where}: UNITS DISTANCE MICRONS {units} is not positive")
        elif head == "ROW":
            rows.append(_row(words, where, line))
        elif words == ["END", "DESIGN"]:
            ended = True

    if section is not None:
        raise PlacementError(f"{label}: {section} has no END {section}")
    if not ended:
        raise PlacementError(f"{label}: no END DESIGN, so the DEF is cut short")
    if units is None:
        raise PlacementError(f"{label}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise PlacementError(f"{label}: no ROW")
    if declared is not None and declared != len(components):
        raise PlacementError(f"{label}: COMPONENTS {declared} is declared but {len(components)} are listed")
    return Design(label, units, tuple(rows), tuple(components))


# design files

def convert(path: Path, folder: Path) -> Path:
    """DEF written by openroad from an ODB."""
    if not path.is_file():
        raise PlacementError(f"{path}: no such file")
    program = shutil.which(OPENROAD)
    if program is None:
        raise PlacementError(f"{path}: {OPENROAD} is not on PATH, so the ODB cannot be read")

    written = folder / "design.def"
    script = folder / "convert.tcl"
    script.write_text(f"read_db {{{path.resolve()}}}\nwrite_def {{{written}}}\n")
    try:
        result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PlacementError(f"{path}: openroad did not convert the ODB within {TIMEOUT} s") from None
    except OSError as err:
        raise PlacementError(f"{path}: openroad did not start ({err.strerror})") from None

    if result.returncode != 0 or not written.is_file():
        lines = (result.stdout + result.stderr).strip().splitlines()
        last = lines[-1] if lines else "no output"
        raise PlacementError(f"{path}: ODB to DEF conversion failed (openroad exit {result.returncode}): {last}")
    return written


def _text(path: Path, label: str) -> str:
    return files.read_text(path, "file", PlacementError, label)


def read(path: Path) -> Design:
    label = str(path)
    if path.suffix.lower() != ".odb":
        return parse(_text(path, label), label)
    with tempfile.TemporaryDirectory(prefix="ignis_placement_") as folder:
        return parse(_text(convert(path, Path(folder)), label), label)


# rows and their cells

def _units(length: float, units: int, what: str, label: str) -> int:
    value = length * units
    if abs(value - round(value)) > 1e-6:
        raise PlacementError(f"{label}: {what} of {length:g} um is not a whole number of DEF units (1/{units} um)")
    return round(value)


def fill(design: Design, tpl: Template) -> list[tuple[Row, tuple[Placed, ...]]]:
    """Every row of the design, sorted by y and x, with the cells placed in it."""
    label, units = design.label, design.units
    height = _units(tpl.height, units, "site height", label)

    levels = {}
    for index, row in enumerate(design.rows):
        levels.setdefault(row.y, []).append(index)
    heights = sorted(levels)

    members = [[] for _ in design.rows]
    widths = {}
    for component in design.components:
        where = f"{label}:{component.line}"
        try:
            entry = cell(component.master)
        except UnknownCell:
            raise PlacementError(f"{where}: {component.name} is {component.master}, "
                                 f"not a cell of the library ({', '.join(CELLS)})") from None
        if entry.name not in widths:
            widths[entry.name] = _units(entry.sites * tpl.width, units, f"width of {entry.name}", label)
        start, end = component.x, component.x + widths[entry.name]

        homes = [index for index in levels.get(component.y, ())
                 if design.rows[index].start <= start and end <= design.rows[index].end]
        if not homes:
            raise PlacementError(f"{where}: {component.name} at ( {component.x} {component.y} ) is on no row")
        home = homes[0]

        # any other row whose outline the cell's outline overlaps
        low = bisect.bisect_right(heights, component.y - height)
        high = bisect.bisect_left(heights, component.y + height)
        for level in heights[low:high]:
            for index in levels[level]:
                other = design.rows[index]
                if index != home and other.start < end and start < other.end:
                    raise PlacementError(f"{where}: {component.name} in row {design.rows[home].name} "
                                         f"overlaps row {other.name}")
        members[home].append(Placed(component, entry.role, start, end))

    order = sorted(range(len(design.rows)), key=lambda index: (design.rows[index].y, design.rows[index].start))
    return [(design.rows[index], tuple(members[index])) for index in order]


def reach(start: float, end: float, outlines) -> float:
    """Farthest point of [start, end] from the nearest of the outlines (left, right)."""
    spans = sorted(outlines)
    if not spans:
        raise ValueError("no outline to measure from")
    farthest = max(spans[0][0] - start, 0)
    right = spans[0][1]
    for left, edge in spans[1:]:
        farthest = max(farthest, (left - right) / 2)
        right = max(right, edge)
    return max(farthest, end - right)


# switch netlist

def _net(name: str) -> str:
    """Net of a terminal in an extracted netlist, where the pieces of VGND read VGND__label2xt0 and so on."""
    return name.split("__")[0]


def switch_width(text: str, name: str, label: str, device: str) -> float:
    """Channel width in um of a switch cell's footer devices, each the template's switch device from VGND to GND
    with its gate on SC."""
    try:
        lines = subckt_cards(text, name)
    except ValueError:
        raise PlacementError(f"{label}: no subcircuit {name}") from None

    width = 0.0
    for line in lines:
        words = line.split()
        if words[0][0].upper() not in "XM" or not any("fet" in word for word in words):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or "w" not in values:
            raise PlacementError(f"{label}: transistor line '{line.strip()}' does not read as 'X d g s b model w=...'")
        drain, gate, source, _, model = nodes
        if model != device:
            raise PlacementError(f"{label}: {words[0]} of {name} is {model}, but the switch device is {device}")
        if _net(gate) != "SC" or {_net(drain), _net(source)} != {"VGND", "GND"}:
            raise PlacementError(f"{label}: {words[0]} of {name} is no footer device (nfet from VGND to GND, gate SC)")
        try:
            width += float(values["w"]) * float(values.get("m", 1))
        except ValueError:
            raise PlacementError(f"{label}: {words[0]} of {name} has a width that is not a number") from None
    if width == 0:
        raise PlacementError(f"{label}: {name} holds no footer device")
    return width


# figures

def runs(row: Row, cells: tuple[Placed, ...], label: str) -> list[list[Placed]]:
    """The cells of a row in runs of abutted outlines, left to right."""
    found = []
    for placed in sorted(cells, key=lambda placed: placed.start):
        if found and placed.start < found[-1][-1].end:
            other = found[-1][-1].component
            raise PlacementError(f"{label}:{placed.component.line}: {placed.component.name} overlaps "
                                 f"{other.name} in row {row.name}")
        if found and placed.start == found[-1][-1].end:
            found[-1].append(placed)
        else:
            found.append([placed])
    return found


def measure(design: Design, tpl: Template) -> Result:
    """Reach of ccs_4 and tap_1 along the abutted runs of every row.

    VGND is joined by abutment alone, so an empty site cuts the track and a switch serves only its own run.
    A row counts once in rows_without_ccs when any of its runs holds a cell other than tap_1 and fill_1 but
    no ccs_4, so the figure stays a number of rows. Such a run adds nothing to ccs_reach_um.

    Taps are measured along runs too. The nwell of a cell ends just past its sides, so an empty site parts the
    wells of two runs, and a run without tap_1 has an untied nwell and cannot be measured.
    """
    label, units = design.label, design.units
    rows, untapped = [], []

    for row, cells in fill(design, tpl):
        measured = []
        for run in runs(row, cells, label):
            start, end = run[0].start, run[-1].end
            switches = [(placed.start, placed.end) for placed in run if placed.role == "switch"]
            taps = [(placed.start, placed.end) for placed in run if placed.role == "tap"]
            if not taps:
                untapped.append(f"{row.name} from {start / units:.3f} to {end / units:.3f} um")
                continue
            measured.append(Run(
                start_um=start / units,
                end_um=end / units,
                cells=len(run),
                logic=any(placed.role not in PASSIVE for placed in run),
                switches=len(switches),
                ccs_um=reach(start, end, switches) / units if switches else None,
                tap_um=reach(start, end, taps) / units,
            ))
        rows.append(RowReach(row.name, tuple(measured)))

    if untapped:
        raise PlacementError(f"{label}: no tap_1 in {', '.join(untapped)}, so the nwell there is tied to no tap")
    if not any(row.cells for row in rows):
        raise PlacementError(f"{label}: no cell is placed in a row, so no reach can be measured")

    busy = [row for row in rows if row.logic]
    switched = [row.ccs_um for row in busy if row.ccs_um is not None]
    if not busy:
        raise PlacementError(f"{label}: only taps and fillers are placed, so the ccs_4 reach cannot be measured")
    if not switched:
        raise PlacementError(f"{label}: none of the {len(busy)} non-empty rows holds a ccs_4, "
                             "so the ccs_4 reach cannot be measured")

    figures = Figures(
        rows_without_ccs=sum(1 for row in busy if row.unswitched),
        ccs_reach_um=max(switched),
        tap_reach_um=max(row.tap_um for row in rows if row.tap_um is not None),
    )
    return Result(label, tuple(rows), figures)


def combine(results) -> Figures:
    figures = [result.figures for result in results]
    if not figures:
        raise ValueError("no design to combine")
    return Figures(
        rows_without_ccs=sum(each.rows_without_ccs for each in figures),
        ccs_reach_um=max(each.ccs_reach_um for each in figures),
        tap_reach_um=max(each.tap_reach_um for each in figures),
    )


def describe(result: Result, width: float | None = None) -> list[str]:
    lines = []
    for row in result.rows:
        if not row.cells:
            text = "empty"
        elif not row.logic:
            text = f"empty, {row.cells} taps and fillers, tap reach {row.tap_um:.3f} um"
        else:
            parts = [f"{row.cells} cells" + (f" in {len(row.runs)} runs" if len(row.runs) > 1 else "")]
            if row.ccs_um is not None:
                parts.append(f"ccs reach {row.ccs_um:.3f} um")
            parts += [f"no ccs_4 from {run.start_um:.3f} to {run.end_um:.3f} um" for run in row.unswitched]
            parts.append(f"tap reach {row.tap_um:.3f} um")
            if width is not None and row.switches:
                parts.append(f"{row.switches} ccs_4 of {row.switches * width:.2f} um switch width")
            text = ", ".join(parts)
        lines.append(f"{result.label} {row.name}: {text}")

    logic = sum(row.logic for row in result.rows)
    lines.append(f"{result.label}: {len(result.rows)} rows, {logic} non-empty, "
                 f"{result.figures.rows_without_ccs} without ccs_4")
    return lines


def figure_lines(figures: Figures) -> list[str]:
    return [
        f"rows_without_ccs = {figures.rows_without_ccs}",
        f"ccs_reach_um = {figures.ccs_reach_um:.3f}",
        f"tap_reach_um = {figures.tap_reach_um:.3f}",
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="ccs_4 and tap_1 placement in the rows of designs")
    parser.add_argument("designs", nargs="+", type=Path, help="DEF files, or OpenROAD databases (.odb)")
    parser.add_argument("--switch-netlist", type=Path,
                        help="extracted netlist of the switch cell; confirms it is a footer and gives its width")
    parser.add_argument("--template", type=Path, default=TEMPLATE_PATH, help="cell template (TOML)")
    options = parser.parse_args(argv)

    try:
        tpl = template.load(options.template)
    except TemplateError as err:
        print(f"placement: {err}", file=sys.stderr)
        return 2

    results, failures, width = [], [], None
    if options.switch_netlist is not None:
        switch = next(entry for entry in LIBRARY if entry.role == "switch")
        label = str(options.switch_netlist)
        try:
            device = tpl[ROLES[switch.role]["n"]]
            width = switch_width(_text(options.switch_netlist, label), switch.name, label, device)
        except PlacementError as err:
            failures.append(str(err))
    for path in options.designs:
        try:
            results.append(measure(read(path), tpl))
        except PlacementError as err:
            failures.append(str(err))
        except OSError as err:
            failures.append(f"{path}: {err.strerror or err}")

    # no figure at all once one design cannot be measured
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        return 2

    for result in results:
        for line in describe(result, width):
            print(line)
    for line in figure_lines(combine(results)):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
