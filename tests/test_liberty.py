import math
import re
import subprocess
from pathlib import Path

import pytest

from ignis import ROOT, spec
from ignis.cells import Cell, cell
from ignis.char import CharError, plan, run, tables
from ignis.char.session import Session
from ignis.views import liberty

CASES = Path(__file__).parent / "cases" / "char"
MODELS = CASES / "models.lib"
SPEC = spec.load()
TT = SPEC.corner("tt_025C_1v80")
SS = SPEC.corner("ss_100C_1v60")

INVERTER = Cell("stand_inv_1", 2, "gated", ("A", "Y", "VPWR", "VGND", "GND"), {"A": "INPUT", "Y": "OUTPUT"},
                functions={"Y": "!A"})
NAMES = ("tap_1", "ccs_4", "bufv_2")


def entries():
    return [cell(name) for name in NAMES] + [INVERTER]


def areas():
    found = {name: liberty.area(ROOT / "cells" / name / f"{name}.lef") for name in NAMES}
    return {**found, INVERTER.name: 2 * 0.48 * 3.33}


# liberty reader

TOKEN = re.compile(r'"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]')


class Group:
    def __init__(self, kind: str, args: list[str]):
        self.kind = kind
        self.args = args
        self.attributes: dict[str, str] = {}
        self.lists: dict[str, list[str]] = {}
        self.groups: list[Group] = []

    def all(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind: str, name: str) -> "Group":
        found = [group for group in self.all(kind) if group.args == [name]]
        assert len(found) == 1, f"{len(found)} groups {kind} ({name})"
        return found[0]


def read_liberty(text: str) -> Group:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens = [token.strip('"') if token.startswith('"') else token for token in TOKEN.findall(text)]
    root = Group("root", [])
    at = statements(tokens, 0, root)
    assert at == len(tokens), f"text after the library at token {at}"
    return root.groups[0]


def statements(tokens: list[str], at: int, group: Group) -> int:
    while at < len(tokens) and tokens[at] != "}":
        name, mark = tokens[at], tokens[at + 1]
        if mark == ":":
            assert tokens[at + 3] == ";", f"attribute {name} not closed"
            group.attributes[name] = tokens[at + 2]
            at += 4
            continue
        assert mark == "(", f"'{mark}' after {name}"
        end = tokens.index(")", at)
        args = [token for token in tokens[at + 2:end] if token != ","]
        if tokens[end + 1] == "{":
            child = Group(name, args)
            at = statements(tokens, end + 2, child)
            assert tokens[at] == "}", f"group {name} not closed"
            group.groups.append(child)
            at += 1
        else:
            assert tokens[end + 1] == ";", f"complex attribute {name} not closed"
            group.lists[name] = args
            at = end + 2
    return at


def numbers(text: str) -> list[float]:
    return [float(value) for value in text.split(",")]


def table(group: Group) -> tuple[list[float], list[float], list[list[float]]]:
    return (numbers(group.lists["index_1"][0]), numbers(group.lists["index_2"][0]),
            [numbers(values) for values in group.lists["values"]])


TABLES = tables.KEYS + ("rise_power", "fall_power")


def timing_tables(library: Group):
    """(cell, pin, table group) of every table in the library."""
    for cell_group in library.all("cell"):
        for pin in cell_group.all("pin"):
            for holder in pin.all("timing") + pin.all("internal_power"):
                for group in holder.groups:
                    if group.kind in TABLES:
                        yield cell_group.args[0], pin, group


# figures without ngspice

def fake_figures(entries, leak=None):
    leak = leak or {}
    figures = {}
    for entry in entries:
        for vector in plan.vectors(entry):
            if vector.kind == "leak":
                power = leak.get(entry.name, {}).get(vector.name.split(" ", 1)[1], 1.0)
                values = {f"i_{pin.lower()}": 0.0 for pin in plan.supplies(entry)}
                values["i_vpwr"] = -power * 1e-12 / TT.vdd
            elif vector.kind == "cap":
                values = {"q1_in": -2e-15, "q2_in": 2e-15}
            else:
                load = vector.loads[vector.output]
                delay = (0.02 + 2.0 * load + 0.1 * vector.slew) * 1e-9
                values = {"d1": delay, "d2": 1.2 * delay, "s1": 0.5 * delay, "s2": 0.6 * delay,
                          "q1_vpwr": -2e-14, "q2_vpwr": -1e-14, "q1_vgnd": 0.0, "q2_vgnd": 0.0}
            figures[vector.label] = values
    return figures


def render(corner=TT, leak=None) -> str:
    reduced = tables.reduce(entries(), fake_figures(entries(), leak), corner)
    return liberty.render(corner, entries(), reduced, areas())


# header

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def header(models=None, netlists=None, corner=TT) -> str:
    reduced = tables.reduce(entries(), fake_figures(entries(), None), corner)
    return liberty.render(corner, entries(), reduced, areas(), models, netlists).split("\n", 1)[0]


def test_header_names_the_kit_library_from_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    expected = (f"/* generated by `make lib` (python -m ignis.char) from the netlists of `signoff extract` and "
                f"section tt of {KIT_LIBRARY}; ngspice mode hsa (set ngbehavior=hsa), gmin 1e-15 */")
    assert header() == expected
    assert header(tmp_path / "pdk" / KIT_LIBRARY) == expected
    assert f"section ss of {KIT_LIBRARY};" in header(corner=SS)


def test_header_names_other_models_and_netlists(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    line = header(MODELS, tmp_path / "netlists")
    assert f"from the netlists in {tmp_path / 'netlists'} and section tt of tests/cases/char/models.lib;" in line
    assert "ngspice mode hsa" in line and "gmin 1e-15" in line
    assert f"section tt of {tmp_path / 'models.lib'};" in header(tmp_path / "models.lib")


def test_header_is_the_only_line_that_the_models_change():
    reduced = tables.reduce(entries(), fake_figures(entries(), None), TT)
    kit = liberty.render(TT, entries(), reduced, areas()).split("\n")
    other = liberty.render(TT, entries(), reduced, areas(), MODELS).split("\n")
    assert kit[0] != other[0] and kit[1:] == other[1:]


# negative-unate stand-in through plan, session, tables and liberty

def characterise(folder: Path, corner=TT) -> tuple[dict, dict]:
    outcome = run.characterise([INVERTER], [corner], {INVERTER.name: CASES / f"{INVERTER.name}.spice"}, MODELS,
                               folder, 1)
    figures = outcome.figures[corner.name]
    return figures, tables.reduce([INVERTER], figures, corner)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    _, reduced = characterise(tmp_path_factory.mktemp("inverter"))
    return read_liberty(liberty.render(TT, [INVERTER], reduced, {INVERTER.name: 1.0}))


def step_delay(load: float, kp: float, width: float, length: float, vt: float, vdd: float) -> float:
    """50 % delay of a level-1 device driving `load` from a step on its gate.

    The device saturates until the output has moved by vt and is linear for the rest of the half swing.
    """
    k = kp * width / length
    overdrive = vdd - vt
    return load / (k * overdrive) * (2 * vt / overdrive + math.log((4 * overdrive - vdd) / vdd))


def test_inverter_delays_against_a_hand_figure(inverter):
    """Fastest slew and largest load, where the input is a near step and the devices' own charge is small.

    At this point the stand-in's rise and fall differ by a factor of 2, so a swapped edge misses both figures.
    af01a13 triggers on the input edge as well, so it passes there. The DR-29 plant is caught by the next test.
    """
    timing = inverter.one("cell", INVERTER.name).one("pin", "Y").all("timing")[0]
    assert timing.attributes["timing_sense"] == "negative_unate"
    load = plan.LOADS[-1] * 1e-12

    # devices as in devices.spice (tt) and stand_inv_1.spice
    fall = step_delay(load, 170e-6, 0.42, 0.15, 0.2, TT.vdd) * 1e9
    rise = step_delay(load, 60e-6, 3.6, 0.15, 0.5, TT.vdd) * 1e9
    measured = {group.kind: table(group)[2][0][-1] for group in timing.groups}
    assert measured["cell_fall"] == pytest.approx(fall, rel=0.08)
    assert measured["cell_rise"] == pytest.approx(rise, rel=0.08)


class OutputTrigger(Session):
    """Deliberate test bug (DR-29): each delay is triggered on the output edge's sense instead of the input's."""

    def measures(self, vector):
        lines, names = super().measures(vector)
        if vector.kind != "arc":
            return lines, names
        edges = ("rise", "fall") if vector.sense == "positive_unate" else ("fall", "rise")
        patched = []
        for line in lines:
            for n, edge in zip((1, 2), edges):
                if line.startswith(f"meas tran d{n} "):
                    line = re.sub(r"\b(rise|fall)=1 targ", f"{edge}=1 targ", line)
            patched.append(line)
        return patched, names


def test_trigger_on_the_output_edge_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "Session", OutputTrigger)
    first = plan.arcs(INVERTER)[0]
    with pytest.raises(CharError) as caught:
        characterise(tmp_path)
    assert str(caught.value).startswith(
        f"stand_inv_1 at tt_025C_1v80, vector '{first.name}' (point 0,0): cell_fall is -")
    assert "arc A->Y" in first.name


def table_faults(library: Group, slews, loads, values: dict[str, dict[tuple[int, int], float]]) -> list[str]:
    """Every way the inverter's tables differ from the slews, the loads and the figures at each grid point."""
    faults = []
    for _, _, group in timing_tables(library):
        index_1, index_2, rows = table(group)
        if index_1 != pytest.approx(slews) or index_2 != pytest.approx(loads):
            faults.append(f"{group.kind}: indices {index_1} / {index_2}")
            continue
        if [len(row) for row in rows] != [len(loads)] * len(slews):
            faults.append(f"{group.kind}: shape {[len(row) for row in rows]}")
            continue
        if group.kind not in values:
            continue
        for (i, j), value in values[group.kind].items():
            if rows[i][j] != pytest.approx(value, rel=1e-5):
                faults.append(f"{group.kind} ({i},{j}): {rows[i][j]} for {value}")
    return faults


@pytest.fixture
def uneven(monkeypatch, tmp_path):
    monkeypatch.setattr(plan, "SLEWS", (0.02, 0.3))
    monkeypatch.setattr(plan, "LOADS", (0.002, 0.01, 0.04))
    figures, reduced = characterise(tmp_path)
    expected = {"cell_fall": {}, "cell_rise": {}, "fall_transition": {}, "rise_transition": {}}
    for vector in plan.arcs(INVERTER):
        found = figures[vector.label]
        expected["cell_fall"][vector.point] = found["d1"] * 1e9
        expected["cell_rise"][vector.point] = found["d2"] * 1e9
        expected["fall_transition"][vector.point] = found["s1"] * 1e9
        expected["rise_transition"][vector.point] = found["s2"] * 1e9
    return reduced, expected


def test_uneven_grid_is_written_slew_by_load(uneven):
    reduced, expected = uneven
    library = read_liberty(liberty.render(TT, [INVERTER], reduced, {INVERTER.name: 1.0}))
    assert table_faults(library, (0.02, 0.3), (0.002, 0.01, 0.04), expected) == []


original = liberty.Writer.table


def transposed(self, kind, template, slews, loads, values):
    original(self, kind, template, slews, loads, [list(column) for column in zip(*values)])


def swapped(self, kind, template, slews, loads, values):
    original(self, kind, template, loads, slews, values)


@pytest.mark.parametrize("fault", [transposed, swapped], ids=lambda fault: fault.__name__)
def test_transposed_or_swapped_table_is_caught(uneven, monkeypatch, fault):
    """Deliberate test bug: the writer puts load on the rows or on index_1."""
    reduced, expected = uneven
    monkeypatch.setattr(liberty.Writer, "table", fault)
    library = read_liberty(liberty.render(TT, [INVERTER], reduced, {INVERTER.name: 1.0}))
    assert len(table_faults(library, (0.02, 0.3), (0.002, 0.01, 0.04), expected)) == len(TABLES)


# range and slope of the tables

def planted(figure: str, point: tuple[int, int], value: float) -> dict:
    figures = fake_figures([INVERTER])
    vector = next(vector for vector in plan.arcs(INVERTER) if vector.point == point)
    figures[vector.label][figure] = value
    return figures


# d1 and s1 are the output's falling edge in a negative-unate arc
NAMES_OF = {"d1": "cell_fall", "d2": "cell_rise", "s1": "fall_transition", "s2": "rise_transition"}


# half the input ramp at slew 0.04 ns (grid row 1): the ramp is the 20-80 % slew over 0.6
EARLIEST_S = -0.04e-9 / 0.6 / 2


@pytest.mark.parametrize("inside, past", [(1e-15, -1e-15), (1e-15, 0.0)])
@pytest.mark.parametrize("figure", ["s1", "s2"])
def test_transition_that_is_not_positive_fails_naming_the_point(figure, inside, past):
    tables.reduce([INVERTER], planted(figure, (1, 0), inside), TT)
    vector = next(vector for vector in plan.arcs(INVERTER) if vector.point == (1, 0))
    with pytest.raises(CharError) as caught:
        tables.reduce([INVERTER], planted(figure, (1, 0), past), TT)
    assert str(caught.value).startswith(
        f"stand_inv_1 at tt_025C_1v80, vector '{vector.name}' (point 1,0): {NAMES_OF[figure]} is ")


@pytest.mark.parametrize("figure", ["d1", "d2"])
def test_delay_before_the_input_moves_fails_naming_the_point(figure):
    """A negative delay down to half the input ramp passes, as the kit's Liberty has them; one past it fails."""
    tables.reduce([INVERTER], planted(figure, (1, 0), EARLIEST_S * 0.99), TT)
    vector = next(vector for vector in plan.arcs(INVERTER) if vector.point == (1, 0))
    for past in (EARLIEST_S * 1.01, -1e-9):
        with pytest.raises(CharError) as caught:
            tables.reduce([INVERTER], planted(figure, (1, 0), past), TT)
        assert str(caught.value).startswith(
            f"stand_inv_1 at tt_025C_1v80, vector '{vector.name}' (point 1,0): {NAMES_OF[figure]} is ")


def neighbour(figure: str, point: tuple[int, int]) -> float:
    return fake_figures([INVERTER])[next(v for v in plan.arcs(INVERTER) if v.point == point).label][figure]


@pytest.mark.parametrize("figure", ["d1", "d2"])
def test_delay_falling_with_load_fails(figure):
    left = neighbour(figure, (2, 2))
    tables.reduce([INVERTER], planted(figure, (2, 3), left), TT)
    with pytest.raises(CharError) as caught:
        tables.reduce([INVERTER], planted(figure, (2, 3), left * (1 - 1e-6)), TT)
    message = str(caught.value)
    assert message.startswith(f"stand_inv_1 at tt_025C_1v80: {NAMES_OF[figure]} of A->Y (negative_unate) falls ")
    assert message.endswith("at slew 0.15 ns (points 2,2 and 2,3)")


def test_transition_falling_with_load_and_delay_falling_with_slew_pass():
    """The slope check leaves these alone. af01a13 has no slope check, so it passes there too."""
    figures = planted("s1", (2, 3), neighbour("s1", (2, 2)) / 2)
    for vector in plan.arcs(INVERTER):
        i, j = vector.point
        if i == len(plan.SLEWS) - 1:
            figures[vector.label]["d1"] = 0.9 * neighbour("d1", (i - 1, j))
    tables.reduce([INVERTER], figures, TT)


def committed(corner) -> Group:
    return read_liberty((ROOT / "lib" / f"ignis__{corner.name}.lib").read_text())


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda corner: corner.name)
def test_committed_bufv_2_tables_pass_the_slope_check(corner):
    """On af01a13 this fails only because tables.monotonic is missing there."""
    pin = committed(corner).one("cell", "bufv_2").one("pin", "X")
    timing = pin.all("timing")[0]
    arc = {"related_pin": "A", "output": "X", "sense": timing.attributes["timing_sense"]}
    for group in timing.groups:
        arc["slews"], arc["loads"], arc[group.kind] = table(group)
    assert set(tables.KEYS) <= set(arc)
    tables.monotonic(cell("bufv_2"), arc, corner)


# liberty

def test_always_on_cell_keeps_its_ground_on_backup():
    buffer = read_liberty(render()).one("cell", "bufv_2")
    assert buffer.attributes["always_on"] == "true"
    types = {group.args[0]: group.attributes["pg_type"] for group in buffer.all("pg_pin")}
    assert types == {"VPWR": "primary_power", "VGND": "primary_ground", "GND": "backup_ground"}
    assert {pin.args[0]: pin.attributes["related_ground_pin"] for pin in buffer.all("pin")} == {"A": "GND", "X": "GND"}


@pytest.mark.parametrize("low, high", [(3.0, 5.0), (5.0, 3.0)])
def test_cell_leakage_is_the_mean_of_the_states(low, high):
    buffer = read_liberty(render(leak={"bufv_2": {"!A": low, "A": high}})).one("cell", "bufv_2")
    assert float(buffer.attributes["cell_leakage_power"]) == pytest.approx(4.0)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in buffer.all("leakage_power")}
    assert states == {"!A": pytest.approx(low), "A": pytest.approx(high)}


def test_mean_of_no_states_fails():
    with pytest.raises(CharError, match="no values"):
        tables.mean({})


def capacitance_faults(library: Group) -> list[str]:
    faults = []
    for name, pin, group in timing_tables(library):
        limit = float(pin.attributes["max_capacitance"])
        last = table(group)[1][-1]
        if limit > last:
            faults.append(f"{name} {pin.args[0]}: max_capacitance {limit} past {last} of {group.kind}")
    return faults


def test_max_capacitance_stays_within_the_tables():
    """af01a13 writes 0.16 pF as well, so only the planted doubling below fails."""
    library = read_liberty(render())
    assert float(library.one("cell", "bufv_2").one("pin", "X").attributes["max_capacitance"]) == 0.16
    assert capacitance_faults(library) == []


def test_doubled_max_capacitance_is_caught(monkeypatch):
    """Deliberate test bug: the writer doubles max_capacitance. The plant works the same on af01a13."""
    attribute = liberty.Writer.attribute

    def doubled(self, key, value):
        attribute(self, key, liberty.number(2 * float(value)) if key == "max_capacitance" else value)

    monkeypatch.setattr(liberty.Writer, "attribute", doubled)
    assert len(capacitance_faults(read_liberty(render()))) == 2 * len(TABLES)


def test_every_table_carries_its_template_indices():
    library = read_liberty(render())
    templates = {group.args[0]: group for group in library.all("lu_table_template") + library.all("power_lut_template")}
    used = set()
    for name, pin, group in timing_tables(library):
        template = templates[group.args[0]]
        assert group.lists["index_1"] == template.lists["index_1"], f"{name} {group.kind}"
        assert group.lists["index_2"] == template.lists["index_2"], f"{name} {group.kind}"
        used.add(group.args[0])
    assert used == set(templates) == {"ignis_delay_x1", "ignis_energy_x1", "ignis_delay_x2", "ignis_energy_x2"}


def test_table_that_does_not_fit_its_indices_fails():
    reduced = tables.reduce(entries(), fake_figures(entries()), TT)
    arc = reduced["bufv_2"]["arcs"][0]
    arc["cell_fall"] = [row[:-1] for row in arc["cell_fall"]]
    with pytest.raises(CharError, match="bufv_2: cell_fall of A->X has 5 rows of 4 values, not 5 rows"):
        liberty.render(TT, entries(), reduced, areas())


def test_cell_without_figures_fails():
    """af01a13 refuses a cell without figures too."""
    reduced = tables.reduce(entries()[:-1], fake_figures(entries()[:-1]), TT)
    with pytest.raises(CharError, match="stand_inv_1: no figures at tt_025C_1v80"):
        liberty.render(TT, entries(), reduced, areas())


# readers of the flow

READERS = {
    "yosys": lambda path: ["yosys", "-p", f"read_liberty -lib {path}"],
    "sta": lambda path: ["sta", "-no_init", "-no_splash", "-exit", str(path.with_suffix(".tcl"))],
    "openroad": lambda path: ["openroad", "-no_init", "-no_splash", "-exit", str(path.with_suffix(".tcl"))],
}


@pytest.mark.parametrize("reader", list(READERS))
def test_flow_tools_read_the_library_without_warnings(tmp_path, reader):
    """af01a13's Liberty reads without a warning too; this guards the new pg_type and templates."""
    path = tmp_path / "ignis.lib"
    path.write_text(render())
    path.with_suffix(".tcl").write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(READERS[reader](path), capture_output=True, text=True, cwd=tmp_path)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"warning|error", text, re.IGNORECASE), text
    if reader != "yosys":
        assert f"cells {len(entries())}" in text, text
