import re
from pathlib import Path

import pytest

from ignis import ROOT, spec, template
from ignis.cells import Cell, cell
from ignis.char import CharError, logic, netlist, plan, run, tables
from ignis.char.session import BEGIN, END, Session
from ignis.views import liberty, verilog
from liberty_text import group

CASES = ROOT / "tests" / "cases" / "char"
MODELS = CASES / "models.lib"
SPEC = spec.load()
TT = SPEC.corner("tt_025C_1v80")
SS = SPEC.corner("ss_100C_1v60")
NAMES = ("tap_1", "ccs_4", "bufv_2")


def schematic(name: str) -> Path:
    return ROOT / "cells" / name / f"{name}.spice"


def texts(names=NAMES) -> dict[str, str]:
    return {name: netlist.read(schematic(name), name, cell(name).ports) for name in names}


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(plan, "SLEWS", (0.02, 0.3))
    monkeypatch.setattr(plan, "LOADS", (0.001, 0.02))


# functions

@pytest.mark.parametrize("text, state, value", [
    ("A", {"A": True}, True),
    ("!A", {"A": True}, False),
    ("A'", {"A": False}, True),
    ("A&B", {"A": True, "B": False}, False),
    ("A B", {"A": True, "B": True}, True),
    ("A*B+C", {"A": False, "B": True, "C": True}, True),
    ("(A|B)^C", {"A": True, "B": False, "C": True}, False),
    ("!(A&B)", {"A": True, "B": True}, False),
])
def test_function_evaluates(text, state, value):
    assert logic.evaluate(logic.parse(text), state) is value


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A $ B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)


def test_sensitising_states_and_senses():
    xor = logic.parse("A^B")
    assert logic.sensitising(xor, "A", ["A", "B"]) == [({"B": False}, "positive_unate"), ({"B": True}, "negative_unate")]
    nand = logic.parse("!(A&B)")
    assert logic.sensitising(nand, "A", ["A", "B"]) == [({"B": True}, "negative_unate")]


# extracted netlists

GOOD = """* bufv_2, extracted by Magic
.subckt bufv_2 A X VPWR VGND GND
X0 X n1 GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
Cw0 A GND 3.018e-17
.ends bufv_2
"""


def test_netlist_reads(tmp_path):
    path = tmp_path / "bufv_2.spice"
    path.write_text(GOOD)
    assert ".subckt bufv_2" in netlist.read(path, "bufv_2", cell("bufv_2").ports)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(".ends bufv_2\n", ""), "truncated"),
    (GOOD.split("Cw0")[0], "truncated"),
    (GOOD.replace("3.018e-17", "3.0x8e-17"), "not a number"),
    (GOOD.replace("Cw0 A GND 3.018e-17", "Cw0 A GND"), "short card"),
    (GOOD.replace("Cw0", "%w0"), "unexpected card"),
    (GOOD.replace("A X VPWR", "X A VPWR"), "ports"),
    (GOOD.replace(".subckt bufv_2", ".subckt bufv_4"), "expected .subckt bufv_2"),
    (GOOD + "X9 a b c\n", "after .ends"),
    ("", "empty"),
])
def test_garbled_or_truncated_netlist_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "bufv_2.spice"
    path.write_text(text)
    with pytest.raises(CharError, match=re.escape(str(path)) + ".*" + message):
        netlist.read(path, "bufv_2", cell("bufv_2").ports)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="bufv_2.spice: netlist not found"):
        netlist.read(tmp_path / "bufv_2.spice", "bufv_2", cell("bufv_2").ports)


def test_characterise_names_the_garbled_netlist(tmp_path):
    path = tmp_path / "bufv_2.spice"
    path.write_text(GOOD.replace(".ends bufv_2\n", ""))
    with pytest.raises(CharError, match=re.escape(str(path))):
        run.characterise([cell("bufv_2")], [TT], {"bufv_2": path}, MODELS, tmp_path / "run", 1)
    assert not (tmp_path / "run").exists()


# session deck

def test_session_deck_sets_gmin_threads_and_mode(tmp_path):
    session = Session(TT, [cell("bufv_2")], texts(["bufv_2"]), MODELS)
    session.add(plan.leakages(cell("bufv_2"))[0])
    session.run(tmp_path)
    deck = (tmp_path / "session.sp").read_text()
    assert f".options gmin={SPEC.gmin}\n" in deck
    assert "set num_threads=1\n" in deck
    assert re.findall(r'^\.include "(\S+)"$', deck, re.MULTILINE) == [str(CASES / "devices.spice")]
    assert not re.search(r"^\.lib\b", deck, re.MULTILINE)
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_session_renames_gnd_in_the_netlist():
    session = Session(TT, [cell("ccs_4")], texts(["ccs_4"]), MODELS)
    deck = session.deck()
    assert ".subckt ccs_4 SC VPWR VGND ground" in deck
    assert not re.search(r"(?<![\w.])GND(?![\w.])", deck.split(".control")[0].split("* ccs_4\n")[0])


# session output

def session_of(*vectors):
    session = Session(TT, [cell("ccs_4")], texts(["ccs_4"]), MODELS)
    for vector in vectors:
        session.add(vector)
    return session


def output(*segments) -> str:
    lines = []
    for number, body in enumerate(segments):
        lines += [f"{BEGIN} {number}", *body]
        if body is not None and "unfinished" not in body:
            lines.append(f"{END} {number}")
    return "\n".join(lines) + "\n"


LEAKS = plan.leakages(cell("ccs_4"))
FIGURES = ["i_vpwr = 0.000000e+00", "i_vgnd = -6.394880e-14", "i_gnd = 0.000000e+00"]


def test_session_reads_each_vector():
    results = session_of(*LEAKS).parse(output(FIGURES, FIGURES), "log")
    assert results[LEAKS[0].label]["i_vgnd"] == pytest.approx(-6.39488e-14)


def test_failed_vector_is_not_filled_from_the_one_before():
    with pytest.raises(CharError) as caught:
        session_of(*LEAKS).parse(output(FIGURES, FIGURES[:1] + FIGURES[2:]), "log")
    assert str(caught.value).startswith("ccs_4 at tt_025C_1v80, vector 'leak SC': no i_vgnd")
    assert "leak !SC" not in str(caught.value)


@pytest.mark.parametrize("body, message", [
    (FIGURES + ["Error: no such vector i_vgnd"], "ngspice: 'Error: no such vector"),
    (FIGURES + ["doAnalyses: TRAN:  Timestep too small"], "too small"),
    (FIGURES + ["unfinished"], "did not finish"),
    (FIGURES + ["i_vgnd = 1e-14"], "printed twice"),
    (FIGURES[:1] + ["i_vgnd = -6.3x4e-14"] + FIGURES[2:], "garbled"),
    (FIGURES[:1] + ["i_vgnd = nan"] + FIGURES[2:], "is nan"),
])
def test_vector_fails_on_bad_output(body, message):
    with pytest.raises(CharError, match=f"vector 'leak !SC': .*{message}"):
        session_of(LEAKS[0]).parse(output(body), "log")


def test_vector_that_never_ran_fails():
    with pytest.raises(CharError, match="vector 'leak SC': never ran"):
        session_of(*LEAKS).parse(output(FIGURES), "log")


def test_unsettled_output_fails():
    vector = plan.arcs(cell("bufv_2"))[0]
    session = Session(TT, [cell("bufv_2")], texts(["bufv_2"]), MODELS)
    session.add(vector)
    body = ["d1 = 1e-10", "s1 = 2e-11", "d2 = 1e-10", "s2 = 2e-11", "q1_vpwr = -1e-14", "q1_vgnd = 0",
            "x1 = 1.2", "q2_vpwr = -1e-14", "q2_vgnd = 0", "x2 = 0.001"]
    with pytest.raises(CharError, match="not settled by the end of edge 1"):
        session.parse(output(body), "log")


# sessions in ngspice, on the level-1 stand-ins of tests/cases/char

class Planted(Session):
    """Deliberate test bug: a measure that can never succeed, added to the vectors named in `planted`."""

    planted: set[str] = set()

    def measures(self, vector):
        lines, names = super().measures(vector)
        if vector.name in self.planted:
            output = self.fixture(vector.cell).net(vector.output)
            lines = lines + [f"meas tran planted trig v({output}) val=0.9 rise=1 targ v({output}) val=0.9 rise=9"]
            names = names + ["planted"]
        return lines, names


def test_planted_failing_meas_fails_its_vector_and_the_run(tmp_path, small_grid):
    vectors = plan.arcs(cell("bufv_2"))
    session = Planted(TT, [cell("bufv_2")], texts(["bufv_2"]), MODELS)
    session.planted = {vectors[1].name}
    for vector in vectors:
        session.add(vector)
    with pytest.raises(CharError) as caught:
        session.run(tmp_path)
    failed = [line for line in str(caught.value).splitlines() if " vector " in line]
    assert len(failed) == 1
    assert failed[0].startswith(f"bufv_2 at tt_025C_1v80, vector '{vectors[1].name}': ")
    assert "planted" in failed[0]


class BrokenTran(Session):
    """Deliberate test bug: the vectors named in `broken` get a transient that ngspice refuses to run."""

    broken: set[str] = set()

    def measures(self, vector):
        lines, names = super().measures(vector)
        if vector.name in self.broken:
            lines = ["tran 1p 10p 20p"] + lines[1:]
        return lines, names


def test_failed_tran_does_not_reuse_the_plot_before(tmp_path, small_grid):
    first = plan.arcs(cell("bufv_2"))[0]
    session = BrokenTran(TT, [cell("bufv_2")], texts(["bufv_2"]), MODELS)
    session.broken = {first.name}
    session.add(plan.arcs(cell("bufv_2"))[1])
    session.add(first)
    with pytest.raises(CharError, match=f"vector '{re.escape(first.name)}'"):
        session.run(tmp_path)


@pytest.mark.parametrize("jobs, workers", [(1, 1), (2, 2), (8, 3)])
def test_model_loads_are_workers_times_corners(tmp_path, small_grid, jobs, workers):
    paths = {name: schematic(name) for name in NAMES}
    outcome = run.characterise([cell(name) for name in NAMES], [TT, SS], paths, MODELS, tmp_path, jobs)
    assert outcome.workers == workers
    assert len(outcome.sessions) == workers * 2
    decks = sorted(tmp_path.glob("w*/*/session.sp"))
    loads = sum(len(re.findall(r'^\.include ".*devices\.spice"$', deck.read_text(), re.MULTILINE)) for deck in decks)
    assert len(decks) == loads == workers * 2
    assert outcome.simulations == 2 * sum(len(plan.vectors(cell(name))) for name in NAMES)


def test_assign_balances_whole_cells():
    assert run.assign({"a": 50, "b": 4, "c": 1}, 2) == [["a"], ["b", "c"]]
    assert run.assign({"a": 50, "b": 4, "c": 1}, 8) == [["a"], ["b"], ["c"]]
    assert run.assign({"a": 1}, 0) == [["a"]]


# worst picks

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_pick_worst_either_order(first, second):
    assert tables.pick_worst(tables.pick_worst(None, first), second) == 2.0


@pytest.mark.parametrize("leakage, state", [({"!A": 3.0, "A": 5.0}, "A"), ({"!A": 5.0, "A": 3.0}, "!A")])
def test_worst_leakage_either_order(leakage, state):
    assert tables.worst(leakage) == (state, 5.0)


def test_worst_of_nothing_fails():
    with pytest.raises(CharError):
        tables.worst({})


AO = Cell("ao21_1", 3, "gated", ("A", "B", "C", "X", "VPWR", "VGND", "GND"),
          {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"}, functions={"X": "A&B | A&C"})


def fake_figures(entry, slow_side, factor):
    figures = {}
    for vector in plan.leakages(entry):
        figures[vector.label] = {f"i_{pin.lower()}": -1e-12 for pin in plan.supplies(entry)}
    for vector in plan.capacitances(entry):
        figures[vector.label] = {"q1_in": -2e-15, "q2_in": 2e-15}
    for vector in plan.arcs(entry):
        scale = factor if logic.when({k: vector.state[k] for k in ("B", "C")}) == slow_side else 1.0
        figures[vector.label] = {"d1": 1e-10 * scale, "d2": 1.2e-10 * scale, "s1": 3e-11, "s2": 3e-11,
                                 "q1_vpwr": -2e-14, "q2_vpwr": -1e-14, "x1": TT.vdd, "x2": 0.0}
    return figures


@pytest.mark.parametrize("slow_side", ["!B&C", "B&!C"])
def test_arc_takes_the_slowest_side_state_either_order(slow_side):
    reduced = tables.reduce([AO], fake_figures(AO, slow_side, 1.5), TT)
    arc = next(a for a in reduced["ao21_1"]["arcs"] if a["related_pin"] == "A")
    assert arc["cell_rise"][0][0] == pytest.approx(0.15)
    assert arc["cell_fall"][4][4] == pytest.approx(0.18)


def test_pin_that_gives_charge_fails():
    figures = fake_figures(AO, "B&C", 1.0)
    figures[plan.capacitances(AO)[0].label]["q1_in"] = 2e-15
    with pytest.raises(CharError, match="pin A takes"):
        tables.reduce([AO], figures, TT)


def test_internal_energy_leaves_out_the_load():
    entry = cell("bufv_2")
    vector = plan.arcs(entry)[0]
    leak = {"!A": 0.0, "A": 0.0}
    values = {"d1": 1e-10, "d2": 1e-10, "s1": 1e-11, "s2": 1e-11, "q1_vpwr": -1e-14, "q2_vpwr": -4e-15,
              "q1_vgnd": 0.0, "q2_vgnd": 0.0}
    energy = tables.arc_figures(entry, vector, values, TT, leak)
    load = vector.loads["X"] * 1e-12
    assert energy["rise_power"] == pytest.approx((1.8e-14 - load * 1.8 * 1.8) * 1e12)
    assert energy["fall_power"] == pytest.approx(4e-15 * 1.8 * 1e12)


# Liberty

def reduced_library():
    figures = {}
    for name in NAMES:
        entry = cell(name)
        for vector in plan.vectors(entry):
            if vector.kind == "leak":
                figures[vector.label] = {f"i_{pin.lower()}": -1e-12 for pin in plan.supplies(entry)}
            elif vector.kind == "cap":
                figures[vector.label] = {"q1_in": -4e-15, "q2_in": 4e-15}
            else:
                figures[vector.label] = {"d1": 1e-10, "d2": 1.2e-10, "s1": 3e-11, "s2": 3e-11, "q1_vpwr": -2e-14,
                                         "q2_vpwr": -1e-14, "q1_vgnd": 0.0, "q2_vgnd": 0.0, "x1": 1.8, "x2": 0.0}
    return tables.reduce([cell(name) for name in NAMES], figures, TT)


def rendered() -> str:
    areas = {name: liberty.area(ROOT / "cells" / name / f"{name}.lef") for name in NAMES}
    return liberty.render(TT, [cell(name) for name in NAMES], reduced_library(), areas)


def test_liberty_header_follows_the_corner():
    text = rendered()
    assert text.startswith("/* generated by `make lib`")
    conditions = group(text, "operating_conditions (tt_025C_1v80)")
    assert "voltage : 1.8;" in conditions and "temperature : 25;" in conditions
    assert "slew_lower_threshold_pct_rise : 20;" in text and "slew_upper_threshold_pct_fall : 80;" in text
    assert "input_threshold_pct_rise : 50;" in text and "output_threshold_pct_fall : 50;" in text


def test_liberty_supplies_by_role():
    text = rendered()
    buffer = group(text, "cell (bufv_2)")
    assert "always_on : true;" in buffer
    assert "pg_type : primary_ground;\n            voltage_name : VGND;" in buffer
    assert "related_ground_pin : GND;" in buffer
    switch = group(text, "cell (ccs_4)")
    assert "switch_cell_type : coarse_grain;" in switch
    vgnd = group(switch, "pg_pin (VGND)")
    assert "pg_type : internal_ground;" in vgnd and 'switch_function : "!SC";' in vgnd
    assert "switch_pin : true;" in group(switch, "pin (SC)")
    assert "is_tap_cell : true;" in group(text, "cell (tap_1)")


def test_liberty_tables_are_five_by_five():
    timing = group(group(rendered(), "cell (bufv_2)"), "timing ()")
    for kind in tables.KEYS:
        values = group(timing, f"{kind} (ignis_delay_x2)")
        assert values.count('"') == 2 * 7


def test_area_from_the_lef(tmp_path):
    assert liberty.area(ROOT / "cells" / "bufv_2" / "bufv_2.lef") == pytest.approx(2.4 * 3.33)
    with pytest.raises(CharError, match="LEF not found"):
        liberty.area(tmp_path / "none.lef")
    (tmp_path / "bad.lef").write_text("MACRO x\n  SIZE 2.4 BY x3.33 ;\nEND x\n")
    with pytest.raises(CharError, match="not a number"):
        liberty.area(tmp_path / "bad.lef")
    (tmp_path / "none2.lef").write_text("MACRO x\nEND x\n")
    with pytest.raises(CharError, match="no SIZE"):
        liberty.area(tmp_path / "none2.lef")


# Verilog delays

MODEL = "module b (input A, output X);\n    buf (X, A);\nendmodule\n"


def test_specify_block_replaces_itself():
    reduced = {TT.name: reduced_library(), SS.name: reduced_library()}
    block = verilog.block("bufv_2", reduced, TT.name)
    once = verilog.update(MODEL, block, "b.v")
    assert verilog.update(once, block, "b.v") == once
    assert "(A => X) = (0.100, 0.120);" in once
    assert once.index("endspecify") < once.index("endmodule")


def test_specify_delay_outside_a_table_fails():
    slow = reduced_library()
    for arc in slow["bufv_2"]["arcs"]:
        arc["cell_rise"] = [[value * 3 for value in row] for row in arc["cell_rise"]]
    with pytest.raises(CharError, match="outside the ss_100C_1v60 table"):
        verilog.block("bufv_2", {TT.name: reduced_library(), SS.name: slow}, TT.name)


def test_model_with_two_modules_fails():
    with pytest.raises(CharError, match="one endmodule"):
        verilog.update(MODEL + MODEL, "    specify\n    endspecify\n", "b.v")


# committed views

def committed(corner) -> str:
    return (ROOT / "lib" / f"ignis__{corner.name}.lib").read_text()


def table_entry(text: str, name: str, kind: str, i: int, j: int) -> float:
    rows = re.findall(r'"([^"]*)"', group(group(text, f"cell ({name})"), f"{kind} (ignis_delay").split("values")[1])
    return float(rows[i].split(",")[j])


def test_committed_specify_matches_committed_liberty():
    i, j = plan.REFERENCE
    rise = table_entry(committed(TT), "bufv_2", "cell_rise", i, j)
    fall = table_entry(committed(TT), "bufv_2", "cell_fall", i, j)
    model = (ROOT / "cells" / "bufv_2" / "bufv_2.v").read_text()
    assert f"(A => X) = ({rise:.3f}, {fall:.3f});" in model


def leakage_of(text: str, name: str, when: str) -> float:
    body = group(text, f"cell ({name})")
    match = re.search(r'leakage_power \(\) \{\s*when : "' + re.escape(when) + r'";\s*value : (\S+);', body)
    return float(match.group(1))


def study_ioff(corner) -> float:
    """Ioff in pA of the candidate at the template's L, from the CCS study's own deck."""
    text = (ROOT / "reports" / "ccs_study.md").read_text()
    section = text.split(f"## Corner {corner.name}")[1].split("## ")[0]
    length = f"| {template.load()['ccs.l']:.2f} |"
    row = next(line for line in section.splitlines() if line.startswith(length))
    return float(row.split("|")[3])


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda c: c.name)
def test_switch_leakage_against_the_ccs_study(corner):
    power = leakage_of(committed(corner), "ccs_4", "!SC")
    assert power / corner.vdd == pytest.approx(study_ioff(corner), rel=0.10)


def test_switch_capacitance_against_a_hand_calculation():
    # oxide of nfet_01v8 is 4.148 nm thick: 8.33 fF/um2
    oxide = 3.9 * 8.854e-3 / 4.148e-3
    fingers = re.findall(r"w=(\S+) l=(\S+)", schematic("ccs_4").read_text())
    gate = sum(float(w) * float(l) for w, l in fingers) * oxide
    body = group(committed(TT), "cell (ccs_4)")
    measured = float(re.search(r"pin \(SC\) \{[^}]*?\bcapacitance : (\S+);", body).group(1)) * 1000
    assert measured == pytest.approx(gate, rel=0.25)


def test_tap_has_no_leakage():
    assert "cell_leakage_power : 0;" in group(committed(TT), "cell (tap_1)")
