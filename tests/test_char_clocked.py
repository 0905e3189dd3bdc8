import re

import pytest

from ignis import ROOT, spec
from ignis.cells import cell
from ignis.char import CharError, logic, plan, sequential, tables
from ignis.char.session import Session
from ignis.views import liberty, verilog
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
    # two Q edges; CK, and D and SCB with CK low and high; D, SCB and IQ; 2 pins x 2 edges x 2 side states x 2 checks x 3 x 3
    assert kinds == {"clk_q": 2 * 25, "pin": 5 + 2 * 2 * 5, "leak": 8, "constraint": 144}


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


def test_clock_slews_stop_below_the_failing_edge():
    assert max(sequential.CLOCK_SLEWS) <= 1.0
    assert plan.SLEWS[plan.REFERENCE[0]] in sequential.CONSTRAINT_SLEWS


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
        else:
            figures[vector.label] = trace(vector, fake_constraint(vector, scale))
    return figures


# a search ends within one step above the constraint, and the step is coarsest at the slowest slews
STEP = max(easy - hard for hard, easy in map(sequential.bracket, sequential.constraints(FF))) / 2 ** sequential.STEPS


def searched_to(value, constraint):
    return constraint - 1e-5 <= value <= constraint + STEP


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
    assert "clock : true;" in group(body, "pin (CK)")
    assert "max_transition : 1;" in group(body, "pin (CK)")
    q = group(body, "pin (Q)")
    assert "timing_type : rising_edge;" in q and 'power_down_function : "!VPWR + GND";' in q
    for pin in ("D", "SCB"):
        kinds = re.findall(r"timing_type : (\w+);", group(body, f"pin ({pin})"))
        assert kinds == ["setup_rising", "hold_rising"]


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


def test_specify_has_the_clock_path_and_each_setuphold_at_its_own_edge():
    reduced = sequential.reduce(FF, fake_figures(), TT)
    block = verilog.block("cpff_1", {TT.name: {"cpff_1": reduced}, SS.name: {"cpff_1": reduced}}, TT.name)
    assert "(posedge CK => (Q : D)) = (0.260, 0.290);" in block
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
    assert "(posedge CK => (Q : D)) = (0.260, 0.290);" in block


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


# the clocked code sits above plan, session and tables

def test_lower_modules_refuse_a_clocked_cell():
    with pytest.raises(CharError, match="cpff_1: a clocked cell takes its vectors"):
        plan.vectors(FF)
    with pytest.raises(CharError, match="cpff_1: a clocked cell's figures are reduced"):
        tables.reduce([FF], {}, TT)
    with pytest.raises(CharError, match="cpff_1: a clocked cell needs the fixture"):
        Session(TT, [FF], {"cpff_1": STAND_IN.format(body="")}, MODELS)
