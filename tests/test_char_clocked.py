import re
import subprocess

import pytest

from ignis import ROOT, spec
from ignis.cells import cell
from ignis.char import CharError, logic, plan, sequential, tables
from ignis.char.session import Session
from ignis.views import hold, liberty, verilog
from liberty_text import group, groups, table

SPEC = spec.load()
TT = SPEC.corner("tt_025C_1v80")
SS = SPEC.corner("ss_100C_1v60")
FF = cell("cpff_1")


# plan

def test_vectors_of_the_flip_flop():
    kinds = {}
    for vector in sequential.vectors(FF):
        kinds[vector.kind] = kinds.get(vector.kind, 0) + 1
    # two Q edges; CK, and D and SCB with CK low and high; D, SCB and IQ; 2 pins x 2 edges x 2 side states x 2 checks x 3 x 3;
    # a pulse for each value
    assert kinds == {"clk_q": 2 * 4 * 5, "pin": 4 + 2 * 2 * 5, "leak": 8, "constraint": 144, "pulse": 2}


def test_data_side_states_leave_out_a_sleeping_cell():
    sides = {vector.name.split(" clock slew")[0] for vector in sequential.constraints(FF)}
    assert "setup D rise when !SCB&!Q" in sides and "setup D rise when !SCB&Q" in sides
    assert not any(name.startswith("setup D") and "when SCB" in name for name in sides)
    # SCB moves the next state only where D and the stored value differ
    assert {name for name in sides if name.startswith("hold SCB rise")} == {"hold SCB rise when !D&Q",
                                                                             "hold SCB rise when D&!Q"}


@pytest.mark.parametrize("check, edge, side, expect", [
    ("setup", "rise", "!SCB&!Q", True),     # D rises early: Q takes 1
    ("hold", "rise", "!SCB&Q", False),      # D rises late: Q takes the 0 it had
    ("setup", "rise", "!D&Q", True),        # SCB rises early: Q keeps its 1
    ("hold", "rise", "!D&Q", False),        # SCB rises late: Q takes D
    ("setup", "fall", "D&!Q", True),        # SCB falls early: Q takes D
    ("hold", "fall", "D&!Q", False),        # SCB falls late: Q keeps its 0
])
def test_expected_q_follows_next_state(check, edge, side, expect):
    vector = next(v for v in sequential.constraints(FF)
                  if v.name.startswith(f"{check} ") and f" {edge} when {side} " in v.name)
    assert vector.expect is expect


def test_clock_energy_is_taken_with_q_held():
    state = sequential.quiet_states(FF, "CK")[0]
    tree = sequential.state_tree(FF)
    assert logic.evaluate(tree, state) == state["IQ"]


def test_clock_slews_end_at_the_clock_limit():
    limit = sequential.CLOCK_MAX_TRANSITION
    assert max(sequential.CLOCK_SLEWS) == sequential.CLOCK_SLEWS[-1] == limit
    assert max(sequential.CONSTRAINT_SLEWS) == sequential.CONSTRAINT_SLEWS[-1] == limit
    assert set(sequential.CONSTRAINT_SLEWS) <= set(sequential.CLOCK_SLEWS)
    assert sequential.PULSE_SLEW == limit
    slew = plan.SLEWS[plan.REFERENCE[0]]
    assert slew in sequential.CLOCK_SLEWS and slew in sequential.CONSTRAINT_SLEWS and slew in sequential.CONSTRAINT_PIN_SLEWS


def test_pulses_write_each_value_over_its_complement():
    found = {(vector.edge, vector.expect, vector.state["IQ"], vector.state["D"], vector.state["SCB"])
             for vector in sequential.pulses(FF)}
    assert found == {("rise", True, False, True, False), ("fall", False, True, False, False)}
    assert {vector.slew for vector in sequential.pulses(FF)} == {sequential.CLOCK_MAX_TRANSITION}


@pytest.mark.parametrize("state, message", [
    (None, "needs its next_state"),
    ("(D&!SCB) | (IQ&SCB", "unbalanced"),
    ("(D&!SCB) | (IQ&X)", "reads X"),
])
def test_garbled_next_state_fails(state, message):
    from dataclasses import replace
    with pytest.raises(CharError, match=message):
        sequential.constraints(replace(FF, state=state))


# the search, replayed

def trace(vector, constraint, easy_passes=True, hard_passes=False, moved=None, flag=None):
    """Trials as the session prints them, for a cell whose constraint is `constraint` ns."""
    hard, easy = sequential.bracket(vector)
    figures, low, high = {}, hard, easy
    for k in range(sequential.STEPS + 2):
        at = easy if k == 0 else hard if k == 1 else (low + high) / 2
        passed = at >= constraint
        if k == 0:
            passed = easy_passes
        if k == 1:
            passed = hard_passes
        if k > 1:
            low, high = (low, at) if passed else (at, high)
        figures[f"t{k}"] = (at + (0.01 if k == moved else 0.0)) * 1e-9
        figures[f"p{k}"] = float(passed) if k != flag else 0.5
        figures[f"d{k}"] = 0.25e-9
    return figures


VECTOR = sequential.constraints(FF)[0]


@pytest.mark.parametrize("constraint", [-0.3, 0.0417, 0.5])
def test_replay_finds_the_constraint_to_the_step(constraint):
    hard, easy = sequential.bracket(VECTOR)
    value, settled = sequential.replay(VECTOR, trace(VECTOR, constraint))
    assert constraint <= value <= constraint + (easy - hard) / 2 ** sequential.STEPS
    assert settled == pytest.approx(0.25)


@pytest.mark.parametrize("change, message", [
    ({"easy_passes": False}, "fails at the easy end"),
    ({"hard_passes": True}, "passes at the hard end"),
    ({"moved": 5}, "trial 5 at"),
    ({"flag": 3}, "pass flag 0.5"),
])
def test_replay_refuses_a_search_astray(change, message):
    with pytest.raises(CharError, match=message):
        sequential.replay(VECTOR, trace(VECTOR, 0.1, **change))


def test_replay_refuses_a_missing_trial():
    figures = trace(VECTOR, 0.1)
    del figures["p4"]
    with pytest.raises(CharError, match="no trial 4"):
        sequential.replay(VECTOR, figures)


def test_pulse_search_moves_the_clock_fall_from_the_easy_end():
    fixture = sequential.ClockedFixture(0, FF)
    vector = sequential.pulses(FF)[0]
    hard, easy = sequential.bracket(vector)
    assert hard == sequential.PULSE_HARD_NS and easy > sequential.ramp(vector.slew)
    stimulus = fixture.stimulus(vector)
    assert stimulus["CK"][:3] == (0, 1, 0) and stimulus["D"][:3] == (1, 1, 1)
    assert stimulus["CK"][4] - stimulus["CK"][3] == pytest.approx(easy * 1e-9)
    lines = "\n".join(fixture.search(vector, 1.8)[0])
    assert "alterparam u0_ck = $&tu" in lines and "alterparam t0_ck" not in lines
    assert "let m_ok = m_end gt 1.62" in lines and "if d gt 1.1 * settled" in lines


def test_search_times_put_the_pin_ahead_for_setup_and_behind_for_hold():
    fixture = sequential.ClockedFixture(0, FF)
    setup = next(v for v in sequential.constraints(FF) if v.check == "setup")
    hold = next(v for v in sequential.constraints(FF) if v.check == "hold")
    clock, pin = fixture.search_times(setup, 0.2)
    assert clock - pin == pytest.approx(0.2)
    clock, pin = fixture.search_times(hold, 0.2)
    assert pin - clock == pytest.approx(0.2)
    clock, pin = fixture.search_times(hold, -0.2)
    assert pin - clock == pytest.approx(-0.2) and min(clock, pin) == pytest.approx(fixture.search_base(hold))


def test_search_deck_reads_q_against_the_expected_rail():
    fixture = sequential.ClockedFixture(0, FF)
    change = next(v for v in sequential.constraints(FF) if v.expect != v.state["IQ"] and v.expect)
    hold = next(v for v in sequential.constraints(FF) if v.expect == v.state["IQ"] and not v.expect)
    lines = "\n".join(fixture.search(change, 1.8)[0])
    assert "let m_ok = m_end gt 1.62" in lines and "if d gt 1.1 * settled" in lines
    lines = "\n".join(fixture.search(hold, 1.8)[0])
    assert "let m_ok = m_end lt 0.18" in lines and "m_top lt 0.18" in lines and "settled\n" not in lines


# reduction

def fake_constraint(vector, scale=None):
    """A constraint in ns, unequal by pin, check, edge, stored value, clock slew and pin slew; `scale` maps a
    side state to a factor on it."""
    i, k = vector.point
    side = vector.name.split(" when ")[1].split(" clock")[0]
    value = (0.1 if vector.check == "setup" else 0.05) + (0.01 if vector.toggle == "SCB" else 0.0)
    value += (0.2 if vector.edge == "fall" else 0.0) + (0.015 if vector.state["IQ"] else 0.0) + 0.1 * i + 0.03 * k
    return value * (scale or {}).get(side, 1.0)


def fake_figures(scale=None, corner=TT):
    """Figures of every vector; `scale` as in fake_constraint."""
    figures = {}
    for vector in sequential.vectors(FF):
        if vector.kind == "leak":
            figures[vector.label] = {"i_vpwr": -1e-10, "i_vgnd": 1e-10, "i_gnd": 0.0,
                                     "x1": (corner.vdd if vector.state["IQ"] else 0.0) - corner.vdd}
        elif vector.kind == "pin":
            figures[vector.label] = {"q1_in": -2e-15, "q2_in": 2e-15, "q1_vpwr": -1e-14, "q2_vpwr": -5e-15,
                                     "q1_vgnd": 0.0, "q2_vgnd": 0.0, "x1": 0.0, "x2": 0.0}
        elif vector.kind == "clk_q":
            i, j = vector.point
            fall = vector.edge == "fall"
            figures[vector.label] = {"d1": (0.2 + 0.01 * i + 0.02 * j + 0.03 * fall) * 1e-9,
                                     "s1": (0.05 + 0.004 * i + 0.008 * j + 0.006 * fall) * 1e-9,
                                     "q1_vpwr": -(3 + 0.1 * i + 0.2 * j + 0.5 * fall) * 1e-14, "q1_vgnd": 0.0,
                                     "x1": corner.vdd if vector.expect else 0}
        elif vector.kind == "pulse":
            figures[vector.label] = trace(vector, fake_pulse(vector, scale))
        else:
            figures[vector.label] = trace(vector, fake_constraint(vector, scale))
    return figures


def fake_pulse(vector, scale=None):
    """A shortest pulse in ns, longer for Q's fall; `scale` maps the edge to a factor on it."""
    return (0.2 + (0.03 if vector.edge == "fall" else 0.0)) * (scale or {}).get(vector.edge, 1.0)


# a search ends within one step above the constraint, and the step is coarsest at the slowest slews
STEP = max(easy - hard for hard, easy in map(sequential.bracket, sequential.constraints(FF))) / 2 ** sequential.STEPS


def searched_to(value, constraint):
    return constraint - 1e-5 <= value <= constraint + STEP


@pytest.mark.parametrize("longer", ["rise", "fall"])
def test_pulse_width_keeps_the_longer_value_either_order(longer):
    pulse = sequential.pulses(FF)[0]
    shorter = "fall" if longer == "rise" else "rise"
    scale = {longer: 1.5, shorter: 1.0}
    reduced = sequential.reduce(FF, fake_figures(scale), TT)
    wanted = max(fake_pulse(vector, scale) for vector in sequential.pulses(FF))
    hard, easy = sequential.bracket(pulse)
    assert wanted <= reduced["pins"]["CK"]["min_pulse_width_high"] <= wanted + (easy - hard) / 2 ** sequential.STEPS


def test_pulse_search_astray_fails():
    figures = fake_figures()
    vector = sequential.pulses(FF)[1]
    figures[vector.label]["p1"] = 1.0
    with pytest.raises(CharError, match="cpff_1 at tt_025C_1v80, vector 'pulse CK high Q fall .*passes at the hard end"):
        sequential.reduce(FF, figures, TT)


@pytest.mark.parametrize("worse", ["!SCB&!Q", "!SCB&Q"])
def test_constraint_keeps_the_worse_side_either_order(worse):
    reduced = sequential.reduce(FF, fake_figures({worse: 2.0}), TT)
    setup = next(g for g in reduced["constraints"] if g["pin"] == "D" and g["type"] == "setup_rising")
    vector = next(v for v in sequential.constraints(FF)
                  if v.name.startswith(f"setup D rise when {worse} ") and v.point == (1, 1))
    assert searched_to(setup["rise_constraint"][1][1], 2 * fake_constraint(vector))


def test_window_narrower_than_zero_fails():
    found = {("D", "setup"): {"rise_constraint": [[-0.11]], "fall_constraint": [[0.1]]},
             ("D", "hold"): {"rise_constraint": [[0.1]], "fall_constraint": [[0.1]]}}
    with pytest.raises(CharError, match="leave a window of -0.01 ns"):
        sequential.window(FF, found, TT)
    found[("D", "setup")]["rise_constraint"] = [[-0.1]]
    sequential.window(FF, found, TT)


@pytest.mark.parametrize("edge, charge", [("rise", True), ("fall", False)])
def test_clock_energy_leaves_out_the_load_and_the_clock_rise(edge, charge):
    figures = fake_figures()
    reduced = sequential.reduce(FF, figures, TT)
    arc = reduced["arcs"][0]
    vector = next(v for v in sequential.clock_arcs(FF) if v.point == (1, 3) and v.edge == edge)
    stop = sequential.edges(vector)[2]
    leak = tables.mean(reduced["leakage"]) * 1e-12
    load = vector.loads["Q"] * 1e-12 if charge else 0.0
    clock = reduced["pins"]["CK"]["rise_power"][1]
    wanted = (-figures[vector.label]["q1_vpwr"] * 1.8 - load * 1.8 ** 2 - leak * stop * 1e-9) * 1e12 - clock
    assert arc[f"{edge}_power"][1][3] == pytest.approx(wanted)


def test_leakage_states_name_q():
    reduced = sequential.reduce(FF, fake_figures(), TT)
    assert set(reduced["leakage"]) == {f"{d}D&{s}SCB&{q}Q&!CK" for d in ("", "!") for s in ("", "!")
                                       for q in ("", "!")}
    assert reduced["leakage"]["D&SCB&Q&!CK"] == pytest.approx(180.0)


# Liberty and Verilog

def rendered():
    reduced = sequential.reduce(FF, fake_figures(), TT)
    return liberty.render(TT, [FF], {"cpff_1": reduced}, {"cpff_1": 28.7712})


def test_liberty_of_the_retention_flip_flop():
    body = group(rendered(), "cell (cpff_1)")
    assert 'retention_cell : "cpff_1";' in body
    assert 'next_state : "(D&!SCB) | (IQ&SCB)";' in group(body, "ff (IQ, IQN)")
    assert "pg_type : backup_ground;\n            voltage_name : GND;" in body
    scb = group(body, "pin (SCB)")
    assert "retention_pin (save_restore, 0);" in scb and "related_ground_pin : GND;" in scb
    assert "related_ground_pin : VGND;" in group(body, "pin (D)")
    clock = group(body, "pin (CK)")
    assert "clock : true;" in clock
    assert f"max_transition : {sequential.CLOCK_MAX_TRANSITION:g};" in clock
    width = sequential.reduce(FF, fake_figures(), TT)["pins"]["CK"]["min_pulse_width_high"]
    assert f"min_pulse_width_high : {liberty.number(width)};" in clock
    assert "max_transition : 1.5;" in group(body, "pin (D)") and "min_pulse_width" not in group(body, "pin (D)")
    q = group(body, "pin (Q)")
    assert "timing_type : rising_edge;" in q and 'power_down_function : "!VPWR + GND";' in q
    for pin in ("D", "SCB"):
        kinds = re.findall(r"timing_type : (\w+);", group(body, f"pin ({pin})"))
        assert kinds == ["setup_rising", "hold_rising"]


def test_hold_check_reads_the_written_liberty():
    """D's hold (fake: 0.05 to 0.385 ns) against the fake CK to Q at 0.5 fF (0.2 to 0.26 ns)."""
    reduced = sequential.reduce(FF, fake_figures(), TT)
    found = hold.margins(liberty.parse(rendered(), "cpff_1"), "cpff_1")
    assert len(found.margins) == 2 * len(sequential.CONSTRAINT_SLEWS) * 2 and found.left_out == [("cpff_1", "SCB")]
    group = next(g for g in reduced["constraints"] if g["pin"] == "D" and g["type"] == "hold_rising")
    arc = reduced["arcs"][0]
    for margin in found.margins:
        i, k = group["slews"].index(margin.clock_slew), group["pin_slews"].index(margin.pin_slew)
        c = arc["slews"].index(margin.clock_slew)
        assert margin.hold == pytest.approx(group[f"{margin.edge}_constraint"][i][k], abs=1e-6)
        assert margin.clock_to_q == pytest.approx(arc[f"cell_{margin.edge}"][c][0], abs=1e-6)


def test_report_gives_the_pulse_and_the_least_hold_margin_of_each_corner():
    from types import SimpleNamespace
    from ignis.char.__main__ import report
    reduced = {corner.name: {"cpff_1": sequential.reduce(FF, fake_figures(corner=corner), corner)}
               for corner in (TT, SS)}
    margins = {TT.name: hold.margins(liberty.parse(rendered(), "tt"), "tt"),
               SS.name: hold.margins(liberty.parse(rendered(), "ss"), "ss")}
    outcome = SimpleNamespace(workers=1, sessions=[1, 2], simulations=10)
    text = report(outcome, [TT, SS], reduced, 1.0, 1.0, 2, "python -m ignis.char", margins)
    least = margins[TT.name].least
    assert f"| {TT.name} | {least.margin * 1e3:.1f} | cpff_1 | D | {least.edge} |" in text
    assert re.search(rf"\| cpff_1 \| {SS.name} \| CK \| 0\.23\d\d \|", text), text
    assert "at a clock slew of 0.15 ns" in text


@pytest.mark.parametrize("reader", ["yosys", "sta", "openroad"])
def test_flow_tools_read_the_clocked_liberty_without_warnings(tmp_path, reader):
    path = tmp_path / "ignis.lib"
    path.write_text(rendered())
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    command = (["yosys", "-p", f"read_liberty -lib {path}"] if reader == "yosys"
               else [reader, "-no_init", "-no_splash", "-exit", str(script)])
    out = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    text = out.stdout + out.stderr
    assert out.returncode == 0 and not re.search(r"warning|error", text, re.IGNORECASE), text
    assert reader == "yosys" or "cells 1" in text, text


def test_every_template_carries_the_index_of_its_tables():
    text = rendered()
    templates = {}
    for kind, name in re.findall(r"^\s*(lu_table_template|power_lut_template) \((\w+)\)", text, re.MULTILINE):
        body = group(text, f"{kind} ({name})")
        templates[name] = re.findall(r'index_\d \("([^"]*)"\);', body)
    body = group(text, "cell (cpff_1)")
    for name, indices in re.findall(r'\w+ \((ignis_\w+)\) \{\s*((?:index_\d \("[^"]*"\);\s*)+)', body):
        assert re.findall(r'index_\d \("([^"]*)"\);', indices) == templates[name], name


def constraint_timing(body, pin, check):
    timings = groups(group(body, f"pin ({pin})"), "timing ()")
    return next(timing for timing in timings if f"timing_type : {check}_rising;" in timing)


def test_constraint_tables_by_clock_slew_and_pin_slew():
    body = group(rendered(), "cell (cpff_1)")
    template = group(rendered(), "lu_table_template (ignis_constraint)")
    assert "variable_1 : related_pin_transition;" in template
    assert "variable_2 : constrained_pin_transition;" in template
    sides = {}
    for vector in sequential.constraints(FF):
        key = (vector.toggle, vector.check, vector.edge, vector.slew, vector.pin_slew)
        sides.setdefault(key, []).append(fake_constraint(vector))
    for (pin, check, edge, clock_slew, pin_slew), constraints in sides.items():
        timing = constraint_timing(body, pin, check)
        assert f'related_pin : "{FF.clock}";' in timing
        clock_slews, pin_slews, values = table(group(timing, f"{edge}_constraint ("))
        assert clock_slews == list(sequential.CONSTRAINT_SLEWS) and pin_slews == list(sequential.CONSTRAINT_PIN_SLEWS)
        value = values[clock_slews.index(clock_slew)][pin_slews.index(pin_slew)]
        assert searched_to(value, max(constraints)), (pin, check, edge, clock_slew, pin_slew)


def test_clock_to_q_tables_by_clock_slew_and_load():
    figures = fake_figures()
    arc = sequential.reduce(FF, figures, TT)["arcs"][0]
    q = group(group(rendered(), "cell (cpff_1)"), "pin (Q)")
    timing, power = group(q, "timing ()"), group(q, "internal_power ()")
    for vector in sequential.clock_arcs(FF):
        i, j = vector.point
        delay, transition = figures[vector.label]["d1"] * 1e9, figures[vector.label]["s1"] * 1e9
        for holder, key, wanted in ((timing, f"cell_{vector.edge}", delay),
                                    (timing, f"{vector.edge}_transition", transition),
                                    (power, f"{vector.edge}_power", arc[f"{vector.edge}_power"][i][j])):
            slews, loads, values = table(group(holder, f"{key} ("))
            assert slews == list(sequential.CLOCK_SLEWS) and loads == list(sequential.loads(FF))
            value = values[slews.index(vector.slew)][loads.index(vector.loads["Q"])]
            assert value == pytest.approx(wanted, rel=1e-5), (key, vector.point)


def reference_clock_to_q() -> str:
    """The fake CK to Q delays at clock slew 0.15 ns and load index 2, as the specify block gives them."""
    i, j = sequential.CLOCK_SLEWS.index(0.15), plan.REFERENCE[1]
    return f"(posedge CK => (Q : D)) = ({0.2 + 0.01 * i + 0.02 * j:.3f}, {0.23 + 0.01 * i + 0.02 * j:.3f});"


def test_specify_has_the_clock_path_and_each_setuphold_at_its_own_edge():
    reduced = sequential.reduce(FF, fake_figures(), TT)
    block = verilog.block("cpff_1", {TT.name: {"cpff_1": reduced}, SS.name: {"cpff_1": reduced}}, TT.name)
    assert reference_clock_to_q() == "(posedge CK => (Q : D)) = (0.270, 0.300);"
    assert reference_clock_to_q() in block
    width = reduced["pins"]["CK"]["min_pulse_width_high"]
    assert re.findall(r"\$width\(posedge CK, (\S+)\);", block) == [f"{width:.3f}"]
    body = group(rendered(), "cell (cpff_1)")
    slew = plan.SLEWS[plan.REFERENCE[0]]
    for pin in ("D", "SCB"):
        for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
            wanted = []
            for check in ("setup", "hold"):
                timing = constraint_timing(body, pin, check)
                clock_slews, pin_slews, values = table(group(timing, f"{edge}_constraint ("))
                wanted.append(values[clock_slews.index(slew)][pin_slews.index(slew)])
            found = re.findall(rf"\$setuphold\(posedge CK, {keyword} {pin}, (\S+), (\S+)\);", block)
            assert len(found) == 1, block
            assert [float(value) for value in found[0]] == pytest.approx(wanted, abs=0.0005), (pin, edge)


def test_clock_to_q_below_the_slow_table_is_kept():
    fast = sequential.reduce(FF, fake_figures(), TT)
    slow = sequential.reduce(FF, fake_figures(), SS)
    for key in ("cell_rise", "cell_fall"):
        slow["arcs"][0][key] = [[value + 1.0 for value in row] for row in slow["arcs"][0][key]]
    block = verilog.block("cpff_1", {TT.name: {"cpff_1": fast}, SS.name: {"cpff_1": slow}}, TT.name)
    assert reference_clock_to_q() in block


def test_width_missing_at_a_corner_fails():
    fast = sequential.reduce(FF, fake_figures(), TT)
    slow = sequential.reduce(FF, fake_figures(), SS)
    del slow["pins"]["CK"]["min_pulse_width_high"]
    with pytest.raises(CharError, match="no min_pulse_width_high of CK at ss_100C_1v60"):
        verilog.block("cpff_1", {TT.name: {"cpff_1": fast}, SS.name: {"cpff_1": slow}}, TT.name)


def test_setuphold_missing_at_a_corner_fails():
    fast = sequential.reduce(FF, fake_figures(), TT)
    slow = sequential.reduce(FF, fake_figures(), SS)
    slow["constraints"] = [g for g in slow["constraints"] if not (g["pin"] == "SCB" and g["type"] == "hold_rising")]
    with pytest.raises(CharError, match="no hold of SCB at ss_100C_1v60"):
        verilog.block("cpff_1", {TT.name: {"cpff_1": fast}, SS.name: {"cpff_1": slow}}, TT.name)


# the search's criteria in ngspice, on behavioural stand-ins whose limits are known

MODELS = ROOT / "tests" / "cases" / "char" / "models.lib"

# inside a subcircuit a B source read the global t0_ck as 0 here (ngspice 45), so each goes through a local one
STAND_IN = """.subckt cpff_1 D CK SCB Q VPWR VGND GND
rm m GND 1meg
rmb mb GND 1meg
{body}
.ends cpff_1
"""

# D rises s ns before CK: Q rises through 0.1 ns, starting 0.2 ns after CK, later by 0.1 - s below s = 0.1,
# and not at all below s = 0; the clock to Q delay is then 0.25 + (0.1 - s), 10 % above 0.25 at s = 0.075
PUSHED = """.param s = {(t0_ck - t0_d) * 1e9}
.param start = {t0_ck + (0.2 + max(0, 0.1 - s)) * 1e-9}
.param top = {s > 0 ? vdd : 0}
bq Q GND v = {top} * min(max((time - {start}) / 100e-12, 0), 1)"""

# SCB falls h ns after CK: Q, held at 0, bumps by (0.2 - h) of vdd 0.3 ns after CK, a tenth of vdd at h = 0.1
BUMPED = """.param h = {(t0_scb - t0_ck) * 1e9}
.param amp = {vdd * min(max(0.2 - h, 0), 1)}
.param peak = {t0_ck + 0.3e-9}
bq Q GND v = {amp} * min(1, max(0, (150e-12 - abs(time - {peak})) / 100e-12))"""


def searched(tmp_path, name, body):
    vector = next(v for v in sequential.constraints(FF) if v.name == name)
    session = Session(TT, [FF], {"cpff_1": STAND_IN.format(body=body)}, MODELS, fixture=sequential.fixture)
    session.add(vector)
    value, settled = sequential.replay(vector, session.run(tmp_path)[vector.label])
    hard, easy = sequential.bracket(vector)
    return value, settled, (easy - hard) / 2 ** sequential.STEPS


def test_search_stops_where_clock_to_q_is_10_percent_late(tmp_path):
    value, settled, step = searched(tmp_path, "setup D rise when !SCB&!Q clock slew 0.15 pin slew 0.15", PUSHED)
    assert settled == pytest.approx(0.25, abs=0.001)
    assert 0.075 - 0.001 <= value <= 0.075 + step + 0.001


def test_search_stops_where_q_leaves_its_rail_by_a_tenth(tmp_path):
    value, settled, step = searched(tmp_path, "hold SCB fall when D&!Q clock slew 0.15 pin slew 0.15", BUMPED)
    assert 0.1 - 0.001 <= value <= 0.1 + step + 0.001


# Q rises once CK has been above half vdd for 0.2 ns in all, which a 0.15 ns clock edge (a 0.25 ns ramp) reaches only
# in a triangle; acc integrates the time above half vdd, 1 V a ns
TIMED = """.param half = {vdd / 2}
bacc GND acc i = 1e-3 * min(1, max(0, (v(CK) - half) / 0.01 + 0.5))
cacc acc GND 1p
racc acc GND 1e12
bq Q GND v = {vdd} * min(1, max(0, (v(acc) - 0.2) / 0.002))"""


@pytest.mark.parametrize("width, peak", [(0.1, 0.5 + 0.05 / 0.25), (1.0, 1.0)])
def test_clock_pulse_is_a_triangle_when_narrower_than_its_ramp(tmp_path, width, peak):
    """A 0.1 ns pulse of 0.25 ns ramps crosses half vdd 0.1 ns apart and peaks at 70 % of vdd."""
    fixture = sequential.ClockedFixture(0, FF)
    values = {"vdd": 1.8, "shift": 0, "a0_ck": 0, "b0_ck": 1, "c0_ck": 0, "t0_ck": 1e-9, "u0_ck": (1 + width) * 1e-9,
              "r0_ck": 0.25e-9}
    deck = ["clock pulse", *(f".param {name}={value:g}" for name, value in values.items()), fixture.input_card("CK"),
            "r0 n0_ck 0 1k", ".control", "tran 1p 3n",
            "meas tran width trig v(n0_ck) val=0.9 rise=1 targ v(n0_ck) val=0.9 fall=1",
            "meas tran peak max v(n0_ck)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    text = out.stdout + out.stderr
    found = dict(re.findall(r"^(width|peak)\s*=\s*(\S+)", text, re.MULTILINE))
    assert out.returncode == 0 and len(found) == 2, text
    assert "non-increasing" not in text
    assert float(found["width"]) == pytest.approx(width * 1e-9, abs=1e-13)
    assert float(found["peak"]) == pytest.approx(peak * 1.8, abs=0.002)


def test_pulse_search_stops_at_the_time_above_half_vdd(tmp_path):
    vector = sequential.pulses(FF)[0]
    assert sequential.ramp(vector.slew) > 0.2
    session = Session(TT, [FF], {"cpff_1": STAND_IN.format(body=TIMED)}, MODELS, fixture=sequential.fixture)
    session.add(vector)
    value, settled = sequential.replay(vector, session.run(tmp_path)[vector.label])
    hard, easy = sequential.bracket(vector)
    assert 0.2 - 0.001 <= value <= 0.2 + 0.002 + (easy - hard) / 2 ** sequential.STEPS + 0.001
    assert settled == pytest.approx(0.2, abs=0.01)


# the clocked code sits above plan, session and tables

def test_lower_modules_refuse_a_clocked_cell():
    with pytest.raises(CharError, match="cpff_1: a clocked cell takes its vectors"):
        plan.vectors(FF)
    with pytest.raises(CharError, match="cpff_1: a clocked cell's figures are reduced"):
        tables.reduce([FF], {}, TT)
    with pytest.raises(CharError, match="cpff_1: a clocked cell needs the fixture"):
        Session(TT, [FF], {"cpff_1": STAND_IN.format(body="")}, MODELS)
