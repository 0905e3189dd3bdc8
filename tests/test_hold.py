import pytest

from ignis import ROOT, spec
from ignis.char import CharError
from ignis.views import hold, liberty

CLOCK_SLEWS = (0.01, 0.04, 0.08, 0.15)
HOLD_SLEWS = (0.01, 0.08, 0.15)
PIN_SLEWS = (0.01, 0.15, 1.5)
LOADS = (0.0005, 0.0025, 0.01)


def row(values) -> str:
    return ", ".join(f"{value:g}" for value in values)


def table(kind, template, first, second, rows) -> str:
    lines = ",\n".join(f'"{row(values)}"' for values in rows)
    return (f'{kind} ({template}) {{\nindex_1 ("{row(first)}");\nindex_2 ("{row(second)}");\n'
            f'values ({lines});\n}}\n')


def grid(first, second, value):
    return [[value(i, k) for k in range(len(second))] for i in range(len(first))]


def text(hold_rise=None, hold_fall=None, q_rise=None, q_fall=None, limit="0.15", clock_slews=CLOCK_SLEWS,
         hold_slews=HOLD_SLEWS, pin_slews=PIN_SLEWS, loads=LOADS, drop="", cells=("dff_1",)):
    """A library of flip-flops D, CK, SCB and Q as the characteriser writes them. The tables default to a hold of
    0.1 ns and a clock to Q of 0.2 ns at the lightest load (0.3 ns at the others)."""
    hold_rise = hold_rise or grid(hold_slews, pin_slews, lambda i, k: 0.1)
    hold_fall = hold_fall or grid(hold_slews, pin_slews, lambda i, k: 0.1)
    q_rise = q_rise or grid(clock_slews, loads, lambda i, j: 0.2 if j == 0 else 0.3)
    q_fall = q_fall or grid(clock_slews, loads, lambda i, j: 0.2 if j == 0 else 0.3)
    limit_line = f"max_transition : {limit};\n" if limit is not None else ""
    body = ""
    for name in cells:
        body += (
            f"cell ({name}) {{\narea : 1;\nff (IQ, IQN) {{\nclocked_on : \"CK\";\n"
            "next_state : \"(D&!SCB) | (IQ&SCB)\";\n}\n"
            f"pin (CK) {{\ndirection : input;\nclock : true;\n{limit_line}}}\n"
            "pin (D) {\ndirection : input;\nmax_transition : 1.5;\n"
            "timing () {\nrelated_pin : \"CK\";\ntiming_type : setup_rising;\n"
            + table("rise_constraint", "constraint", hold_slews, pin_slews, grid(hold_slews, pin_slews, lambda i, k: 1.0))
            + table("fall_constraint", "constraint", hold_slews, pin_slews, grid(hold_slews, pin_slews, lambda i, k: 1.0))
            + "}\ntiming () {\nrelated_pin : \"CK\";\ntiming_type : hold_rising;\n"
            + table("rise_constraint", "constraint", hold_slews, pin_slews, hold_rise)
            + table("fall_constraint", "constraint", hold_slews, pin_slews, hold_fall)
            + "}\n}\n"
            "pin (SCB) {\ndirection : input;\ntiming () {\nrelated_pin : \"CK\";\ntiming_type : hold_rising;\n"
            + table("rise_constraint", "constraint", hold_slews, pin_slews, grid(hold_slews, pin_slews, lambda i, k: 9.0))
            + table("fall_constraint", "constraint", hold_slews, pin_slews, grid(hold_slews, pin_slews, lambda i, k: 9.0))
            + "}\n}\n"
            "pin (Q) {\ndirection : output;\nfunction : \"IQ\";\ntiming () {\nrelated_pin : \"CK\";\n"
            "timing_sense : non_unate;\ntiming_type : rising_edge;\n"
            + table("cell_rise", "delay_clock", clock_slews, loads, q_rise)
            + table("cell_fall", "delay_clock", clock_slews, loads, q_fall)
            + "}\n}\n}\n")
    found = (
        "/* a test library */\nlibrary (test) {\ntime_unit : \"1ns\";\ncapacitive_load_unit (1, pf);\n"
        "lu_table_template (delay_clock) {\nvariable_1 : input_net_transition;\n"
        "variable_2 : total_output_net_capacitance;\n}\n"
        "lu_table_template (constraint) {\nvariable_1 : related_pin_transition;\n"
        "variable_2 : constrained_pin_transition;\n}\n" + body + "}\n")
    if drop:
        assert drop in found, drop
        found = found.replace(drop, "", 1)
    return found


def result(**change) -> hold.Result:
    return hold.margins(liberty.parse(text(**change), "test.lib"), "test.lib")


# figures

def test_every_d_entry_within_the_limits_against_the_same_q_edge():
    found = result(q_fall=grid(CLOCK_SLEWS, LOADS, lambda i, j: 0.25 if j == 0 else 0.4))
    # two edges, three clock slews up to 0.15 ns, two pin slews up to 0.15 ns
    assert len(found.margins) == 2 * 3 * 2
    assert {(m.pin, m.clock_slew, m.pin_slew) for m in found.margins} == {
        ("D", c, p) for c in HOLD_SLEWS for p in (0.01, 0.15)}
    for m in found.margins:
        assert m.clock_to_q == pytest.approx(0.2 if m.edge == "rise" else 0.25)
        assert m.margin == pytest.approx(m.clock_to_q - 0.1)
    assert found.left_out == [("dff_1", "SCB")]


def test_clock_to_q_is_interpolated_on_its_own_clock_index():
    hold_slews = (0.01, 0.06, 0.15)
    found = result(hold_slews=hold_slews, q_rise=grid(CLOCK_SLEWS, LOADS, lambda i, j: 0.2 + i / 10))
    at = {m.clock_slew: m.clock_to_q for m in found.margins if m.edge == "rise"}
    # 0.06 ns lies halfway between 0.04 (0.3 ns) and 0.08 (0.4 ns)
    assert at == {0.01: pytest.approx(0.2), 0.06: pytest.approx(0.35), 0.15: pytest.approx(0.5)}


@pytest.mark.parametrize("last, limit, taken", [
    (0.15, "0.15", True),
    (0.1501, "0.15", False),
    (0.15, "0.1499", False),
])
def test_clock_slew_just_past_the_max_transition_is_left_out(last, limit, taken):
    hold_slews = (0.01, 0.08, last)
    late = grid(hold_slews, PIN_SLEWS, lambda i, k: 0.5 if i == 2 else 0.1)
    clock_slews = (0.01, 0.04, 0.08, max(last, 0.15))
    found = result(hold_slews=hold_slews, clock_slews=clock_slews, hold_rise=late, limit=limit)
    assert any(m.clock_slew == last for m in found.margins) is taken
    assert found.least.margin == pytest.approx(-0.3 if taken else 0.1)


@pytest.mark.parametrize("second, taken", [(0.15, True), (0.1501, False)])
def test_pin_slew_just_past_the_shift_slew_is_left_out(second, taken):
    pin_slews = (0.01, second, 1.5)
    late = grid(HOLD_SLEWS, pin_slews, lambda i, k: 0.5 if k >= 1 else 0.1)
    found = result(pin_slews=pin_slews, hold_fall=late)
    assert any(m.pin_slew == second for m in found.margins) is taken
    assert found.least.margin == pytest.approx(-0.3 if taken else 0.1)


@pytest.mark.parametrize("hold_time, positive", [(0.1999, True), (0.2001, False)])
def test_margin_just_either_side_of_zero(hold_time, positive):
    found = result(hold_rise=grid(HOLD_SLEWS, PIN_SLEWS, lambda i, k: hold_time if (i, k) == (1, 0) else 0.1))
    assert (found.least.margin > 0) is positive
    assert found.least.margin == pytest.approx(0.2 - hold_time)
    assert (found.least.edge, found.least.clock_slew, found.least.pin_slew) == ("rise", 0.08, 0.01)


@pytest.mark.parametrize("rise, fall", [(0.15, 0.12), (0.12, 0.15)])
def test_least_margin_either_edge(rise, fall):
    found = result(hold_rise=grid(HOLD_SLEWS, PIN_SLEWS, lambda i, k: rise),
                   hold_fall=grid(HOLD_SLEWS, PIN_SLEWS, lambda i, k: fall))
    assert found.least.edge == ("rise" if rise > fall else "fall")
    assert found.least.margin == pytest.approx(0.2 - max(rise, fall))


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_least_margin_either_clock_to_q(first, second):
    """The same hold against a rise and a fall clock to Q that differ, in both orders."""
    found = result(q_rise=grid(CLOCK_SLEWS, LOADS, lambda i, j: first if j == 0 else 1.0),
                   q_fall=grid(CLOCK_SLEWS, LOADS, lambda i, j: second if j == 0 else 1.0))
    assert found.least.edge == ("rise" if first < second else "fall")
    assert found.least.margin == pytest.approx(min(first, second) - 0.1)


def test_least_margin_over_cells():
    library = liberty.parse(text(cells=("dff_1", "dff_2")), "test.lib")
    library.find("cell", "dff_2").find("pin", "D").all("timing")[1].all("rise_constraint")[0].lists["values"] = [
        row([0.19] * 3) for _ in HOLD_SLEWS]
    found = hold.margins(library, "test.lib")
    assert found.least.cell == "dff_2" and found.least.margin == pytest.approx(0.01)


def test_lightest_load_is_the_first_of_the_index():
    found = result(q_rise=grid(CLOCK_SLEWS, LOADS, lambda i, j: (0.3, 0.15, 0.1)[j]))
    assert [m.clock_to_q for m in found.margins if m.edge == "rise"] == [pytest.approx(0.3)] * 6


# inputs that must fail

@pytest.mark.parametrize("change, message", [
    ({"limit": None}, "clock pin CK has no max_transition"),
    ({"limit": "fast"}, "'fast' is not a number"),
    ({"drop": "timing_type : hold_rising;\n"}, "pin D has 0 hold_rising groups against CK"),
    ({"drop": "rise_constraint (constraint) {\nindex_1 (\"0.01, 0.08, 0.15\");\nindex_2 (\"0.01, 0.15, 1.5\");\n"
              "values (\"0.1, 0.1, 0.1\",\n\"0.1, 0.1, 0.1\",\n\"0.1, 0.1, 0.1\");\n}\n"},
     "hold rise_constraint of D: missing"),
    ({"drop": "timing_type : rising_edge;\n"}, "pin Q has 0 rising_edge arcs from CK"),
    ({"drop": "variable_1 : related_pin_transition;\n"}, "template constraint has variables None"),
    ({"hold_slews": (0.005, 0.08, 0.15)}, "clock slew 0.005 ns lies outside the index"),
    ({"drop": "next_state : \"(D&!SCB) | (IQ&SCB)\";\n"}, "next_state"),
    ({"drop": "cell (dff_1) {\narea : 1;\nff (IQ, IQN) {\nclocked_on : \"CK\";\n"
              "next_state : \"(D&!SCB) | (IQ&SCB)\";\n}\n"}, "not one library group|expected"),
])
def test_missing_or_garbled_input_fails(change, message):
    with pytest.raises(CharError, match=message):
        result(**change)


def test_missing_cell_fall_fails():
    body = text()
    start = body.index("cell_fall (delay_clock)")
    end = body.index("}\n", start) + 2
    with pytest.raises(CharError, match="cell_fall of CK->Q: missing"):
        hold.margins(liberty.parse(body[:start] + body[end:], "test.lib"), "test.lib")


@pytest.mark.parametrize("garble, message", [
    (lambda body: body.replace('values ("0.1, 0.1, 0.1",', 'values ("0.1, fast, 0.1",', 1), "not a list of numbers"),
    (lambda body: body.replace("clock : true;\n", "clock : true\n", 1), r"line \d+: ';' after attribute clock"),
    (lambda body: body[:-3], r"'\}' closing library \(test\) expected"),
    (lambda body: body.replace('"0.2, 0.3, 0.3",\n', "", 1), "values are not 4 rows of 3"),
])
def test_garbled_liberty_fails(garble, message):
    with pytest.raises(CharError, match=message):
        hold.margins(liberty.parse(garble(text()), "test.lib"), "test.lib")


@pytest.mark.parametrize("change, message", [
    ({"hold_slews": (0.08, 0.01, 0.15)}, "hold rise_constraint of D: index_1 is not one rising list"),
    ({"loads": (0.01, 0.0025, 0.0005)}, "cell_rise of CK->Q: index_2 is not one rising list"),
])
def test_index_out_of_order_fails(change, message):
    with pytest.raises(CharError, match=message):
        result(**change)


def test_library_without_a_clocked_cell_fails():
    with pytest.raises(CharError, match="no clocked cell"):
        hold.margins(liberty.parse("library (test) {\ncell (inv_1) {\narea : 1;\n}\n}\n", "test.lib"), "test.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CharError, match="Liberty file not found"):
        hold.check(tmp_path / "absent.lib")


# the committed library

@pytest.mark.parametrize("corner", [corner.name for corner in spec.load().corners])
def test_committed_library_is_hold_safe(corner):
    found = hold.check(ROOT / "lib" / f"{liberty.name(spec.load().corner(corner))}.lib")
    assert [m for m in found.margins if m.margin <= 0] == [], found.least
