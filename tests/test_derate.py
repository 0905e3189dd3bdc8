import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from ignis import ROOT, spec
from ignis.cells import Cell, cell
from ignis.char import CharError, derate, run, sequential
from ignis.char.session import Session
from ignis.ngspice import COMPATIBILITY, GROUND, SPICEINIT, kit_models, model_section

SPEC = spec.load()
TT = SPEC.corner("tt_025C_1v80")
SS = SPEC.corner("ss_100C_1v60")
FF = cell("cpff_1")
LEVEL = derate.fraction(SPEC)
INVERTER = Cell("stand_inv_1", 2, "gated", ("A", "Y", "VPWR", "VGND", "GND"), {"A": "INPUT", "Y": "OUTPUT"},
                functions={"Y": "!A"})


# plan

def test_budget_is_the_bounce_row():
    assert LEVEL == pytest.approx(SPEC.row("bounce").max / 100)


@pytest.mark.parametrize("change, message", [
    ({"unit": "mV"}, "not 5 mV"),
    ({"max": 0.0}, "not 0.0 % of vdd"),
    ({"max": None}, "not None % of vdd"),
])
def test_budget_of_another_kind_fails(change, message):
    rows = {**SPEC.rows, "bounce": replace(SPEC.row("bounce"), **change)}
    with pytest.raises(CharError, match=message):
        derate.fraction(replace(SPEC, rows=rows))


def test_reference_vectors_of_the_flip_flop():
    found = derate.reference(FF)
    # clock slew 0.15 ns: the last of (0.01, 0.04, 0.08, 0.15) and of (0.01, 0.08, 0.15); pin slew 0.15 of (0.01, 0.15, 1.5)
    assert {vector.point for vector in found if vector.kind == "clk_q"} == {(3, 2)}
    assert {vector.point for vector in found if vector.kind == "constraint"} == {(2, 1)}
    assert {vector.slew for vector in found} == {0.15}
    assert {vector.pin_slew for vector in found if vector.kind == "constraint"} == {0.15}
    # two Q edges; D and SCB, two edges, two side states, setup and hold
    assert len(found) == 2 + 2 * 2 * 2 * 2
    doubled = derate.vectors(FF, LEVEL)
    assert len(doubled) == 2 * len(found) and len({vector.label for vector in doubled}) == len(doubled)
    assert {vector.vgnd for vector in doubled} == {0.0, LEVEL}


def test_gated_inverter_takes_its_reference_arc():
    found = derate.reference(INVERTER)
    assert [(vector.toggle, vector.sense, vector.point) for vector in found] == [("A", "negative_unate", (2, 2))]


def test_deck_raises_vgnd_by_the_vector():
    vector = next(v for v in derate.vectors(FF, LEVEL) if v.vgnd and v.kind == "clk_q")
    session = Session(TT, [FF], {"cpff_1": "* none\n"}, kit_models(), fixture=sequential.fixture)
    session.add(vector)
    deck = session.deck()
    assert re.search(r"^v0_vgnd n0_vgnd 0 \{vdd\*\(e0\*o0\+b0\)-shift\}$", deck, re.MULTILINE)
    assert ".param b0=0\n" in deck and f"alterparam b0={LEVEL:g}\n" in deck


# reduction, on made-up figures

def trace(vector, constraint):
    hard, easy = sequential.bracket(vector)
    figures, low, high = {}, hard, easy
    for k in range(sequential.STEPS + 2):
        at = easy if k == 0 else hard if k == 1 else (low + high) / 2
        passed = k == 0 or (k > 1 and at >= constraint)
        if k > 1:
            low, high = (low, at) if passed else (at, high)
        figures.update({f"t{k}": at * 1e-9, f"p{k}": float(passed), f"d{k}": 0.25e-9})
    return figures


def fake(delays=(0.25, 0.28), constraints=None):
    """Figures of every derate vector: clock to Q by level, and each constraint from `constraints`, keyed by
    (check, pin, edge, side, raised), else 0.1 ns at 0 V and 0.12 ns raised."""
    figures = {}
    for vector in derate.vectors(FF, LEVEL):
        raised = vector.vgnd > 0
        if vector.kind == "clk_q":
            figures[vector.label] = {"d1": delays[raised] * 1e-9}
            continue
        side = vector.name.split(" when ")[1].split(" clock")[0]
        value = (constraints or {}).get((vector.check, vector.toggle, vector.edge, side, raised),
                                        0.12 if raised else 0.1)
        figures[vector.label] = trace(vector, value)
    return figures


def row(rows, name):
    return next(found for found in rows if found.name == name)


def test_delay_ratio_and_shift():
    rows = derate.reduce([FF], fake(), TT, LEVEL)
    found = row(rows, "CK->Q cell_rise")
    assert found.kind == "delay" and found.ratio == pytest.approx(0.28 / 0.25) and found.shift_ps == pytest.approx(30)
    assert row(rows, "hold D rise").ratio == pytest.approx(1.2, abs=0.03)


@pytest.mark.parametrize("worse", ["!SCB&!Q", "!SCB&Q"])
def test_worse_side_state_kept_at_each_level_either_order(worse):
    other = "!SCB&Q" if worse == "!SCB&!Q" else "!SCB&!Q"
    constraints = {("setup", "D", "rise", worse, False): 0.2, ("setup", "D", "rise", other, False): 0.1,
                   ("setup", "D", "rise", worse, True): 0.1, ("setup", "D", "rise", other, True): 0.3}
    found = row(derate.reduce([FF], fake(constraints=constraints), TT, LEVEL), "setup D rise")
    assert found.zero == pytest.approx(0.2, abs=0.003) and found.budget == pytest.approx(0.3, abs=0.003)


@pytest.mark.parametrize("zero, has_ratio", [(-0.05, False), (0.0085, False), (0.0115, True)])
def test_constraint_near_zero_keeps_only_its_shift(zero, has_ratio):
    key = ("hold", "SCB", "fall")
    constraints = {(*key, side, False): zero for side in ("D&!Q", "!D&Q")}
    constraints.update({(*key, side, True): zero - 0.01 for side in ("D&!Q", "!D&Q")})
    found = row(derate.reduce([FF], fake(constraints=constraints), TT, LEVEL), "hold SCB fall")
    assert (found.ratio is not None) is has_ratio
    assert found.shift_ps == pytest.approx(-10, abs=3)


@pytest.mark.parametrize("first, second", [(1.3, 1.1), (1.1, 1.3)])
def test_largest_ratio_either_order(first, second):
    rows = [derate.Figure("a", TT.name, "delay", "x", 1.0, first), derate.Figure("b", TT.name, "delay", "y", 1.0, second),
            derate.Figure("c", TT.name, "constraint", "z", 1.0, 2.0)]
    assert derate.largest(rows, "delay").ratio == pytest.approx(1.3)
    assert derate.largest(rows, "constraint").name == "z"
    assert derate.largest(rows[:2], "constraint") is None


def test_missing_figure_fails():
    figures = fake()
    del figures[next(v for v in derate.vectors(FF, LEVEL) if v.vgnd and v.kind == "constraint").label]
    with pytest.raises(CharError, match="vgnd 0.05 vdd': no figures"):
        derate.reduce([FF], figures, TT, LEVEL)


def test_delay_that_is_not_positive_fails():
    with pytest.raises(CharError, match="cell_rise is -0.01 ns, not a delay"):
        derate.reduce([FF], fake(delays=(0.25, -0.01)), TT, LEVEL)


def test_garbled_search_fails():
    figures = fake()
    vector = next(v for v in derate.vectors(FF, LEVEL) if v.vgnd and v.kind == "constraint")
    figures[vector.label]["p3"] = 0.5
    with pytest.raises(CharError, match="pass flag 0.5"):
        derate.reduce([FF], figures, TT, LEVEL)


def test_report_names_the_run_and_the_largest_ratios():
    text = derate.report(derate.reduce([FF], fake(), TT, LEVEL), [TT], LEVEL, "python -m ignis.char.derate", "1e-15")
    assert text.startswith("<!-- generated by `python -m ignis.char.derate` -->")
    assert "90 mV at tt_025C_1v80" in text and "ngbehavior=hsa" in text
    assert re.search(r"\| tt_025C_1v80 \| 1\.120 \| cpff_1 CK->Q cell_rise \| 1\.[12]\d\d \|", text)


# inputs

@pytest.mark.parametrize("argv, message", [
    (["bufv_2"], "bufv_2: not on VGND"),
    (["--jobs", "0"], "--jobs 0: at least one core"),
    (["nokit_cell"], "nokit_cell"),
])
def test_bad_arguments_fail_before_any_run(argv, message, tmp_path, capsys):
    assert derate.main([*argv, "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert message in err and "Traceback" not in err
    assert list(tmp_path.iterdir()) == []


def test_garbled_netlist_fails_before_any_run(tmp_path, capsys):
    (tmp_path / "cpff_1.spice").write_text(".subckt cpff_1 D CK\n.ends\n")
    assert derate.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "ports D CK, expected" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# second simulation: the same figure from a deck of its own, and a row on its switch

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
RAMP = sequential.ramp(sequential.REFERENCE_SLEW)
LOAD = sequential.reference_load(FF)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    return {name: path.read_text() for name, path in run.extract([FF, cell("ccs_4")], folder, jobs=2).items()}


def deck(corner, extracted, count, vgnd=None):
    """count cpff_1 clocked together, Q of the first rising at the first CK rise and falling at the second. VGND
    is a DC source at vgnd volts, or with None the row's own net on one ccs_4."""
    vdd = corner.vdd
    lines = [f"cpff_1 on VGND {vgnd if vgnd is not None else 'of one ccs_4'}",
             *model_section(kit_models(), corner.process), f".temp {corner.temp:g}", ".options gmin=1e-15",
             GROUND.sub("ground", extracted["cpff_1"]), GROUND.sub("ground", extracted["ccs_4"]),
             f"vpwr vpwr 0 {vdd}", f"vsc sc 0 {vdd}", "vscb scb 0 0",
             f"vck ck 0 pwl(0 0 2n 0 {2 + RAMP:g}n {vdd} 4n {vdd} {4 + RAMP:g}n 0 6n 0 {6 + RAMP:g}n {vdd})",
             f"vd d 0 pwl(0 {vdd} 4.5n {vdd} {4.5 + RAMP:g}n 0)",
             "xsw sc vpwr vgnd 0 ccs_4" if vgnd is None else f"vvgnd vgnd 0 {vgnd:g}"]
    for k in range(count):
        lines += [f"x{k} d ck scb q{k} vpwr vgnd 0 cpff_1", f"c{k} q{k} 0 {LOAD:g}p",
                  f".ic v(x{k}.m)=0 v(x{k}.mb)={vdd}"]
    half = vdd / 2
    lines += [".control", "set num_threads=1", "tran 1p 8n uic",
              f"meas tran rise trig v(ck) val={half:g} rise=1 targ v(q0) val={half:g} rise=1",
              f"meas tran fall trig v(ck) val={half:g} rise=2 targ v(q0) val={half:g} fall=1",
              "meas tran peak max v(vgnd) from=1.5n to=8n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, text: str) -> dict[str, float]:
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(COMPATIBILITY + SPICEINIT)
    (folder / "deck.sp").write_text(text)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = {name: float(value) for name, value in PRINTED.findall(out.stdout) if name in ("rise", "fall", "peak")}
    assert out.returncode == 0 and len(found) == 3, out.stdout[-2000:] + out.stderr[-2000:]
    return {"rise": found["rise"] * 1e9, "fall": found["fall"] * 1e9, "peak": found["peak"]}


@pytest.fixture(scope="module")
def characterised(extracted, tmp_path_factory):
    """Clock to Q of the derate run, at 0 V and at the budget, both corners."""
    folder = tmp_path_factory.mktemp("derate")
    (folder / "cpff_1.spice").write_text(extracted["cpff_1"])
    planned = {"cpff_1": [vector for vector in derate.vectors(FF, LEVEL) if vector.kind == "clk_q"]}
    outcome = run.characterise([FF], [TT, SS], {"cpff_1": folder / "cpff_1.spice"}, kit_models(), folder / "run", 2,
                               planned)
    found = {}
    for corner in (TT, SS):
        for vector in planned["cpff_1"]:
            for (_, name), value in derate.figures(FF, vector, outcome.figures[corner.name][vector.label]).items():
                found[(corner.name, name.split("cell_")[1], vector.vgnd > 0)] = value
    return found


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda corner: corner.name)
def test_derate_against_a_deck_of_its_own(corner, extracted, characterised, tmp_path):
    """The shift must agree within a fifth, which a doubled or halved derate or a swapped edge breaks."""
    zero = simulate(tmp_path / "zero", deck(corner, extracted, 1, 0.0))
    held = simulate(tmp_path / "held", deck(corner, extracted, 1, LEVEL * corner.vdd))
    for edge in ("rise", "fall"):
        mine = characterised[(corner.name, edge, True)] - characterised[(corner.name, edge, False)]
        other = held[edge] - zero[edge]
        assert other > 0.005
        assert mine == pytest.approx(other, rel=0.2), edge
        assert characterised[(corner.name, edge, False)] == pytest.approx(zero[edge], rel=0.01), edge


@pytest.mark.parametrize("corner", [TT, SS], ids=lambda corner: corner.name)
def test_densest_row_bounces_less_than_the_held_budget(corner, extracted, characterised, tmp_path):
    """Two cpff_1 on one ccs_4 is the densest row within the budget at both corners (three break it), and its
    transient slows clock to Q by less than VGND held at the budget."""
    budget = LEVEL * corner.vdd
    zero = simulate(tmp_path / "zero", deck(corner, extracted, 1, 0.0))
    pair = simulate(tmp_path / "pair", deck(corner, extracted, 2))
    three = simulate(tmp_path / "three", deck(corner, extracted, 3))
    assert pair["peak"] <= budget < three["peak"]
    for edge in ("rise", "fall"):
        held = characterised[(corner.name, edge, True)] - characterised[(corner.name, edge, False)]
        assert 0 < pair[edge] - zero[edge] < held, edge
