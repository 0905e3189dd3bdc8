"""The committed setup and hold of cpff_1 against a second simulation: the bench cpff_1_constraint, a deck
written apart from the characteriser, run just past the Liberty's figure and 30 % short of it at tt, at clock and
pin slew 0.15 ns.

The bench is not the characteriser's deck: its VGND runs through a ccs_4 and its step is 2 ps, and the
search stops within a step of 1.5 to 3.9 ps. At the committed D setup and SCB rise hold themselves the
bench gives Q 13.1 % and 14.8 % late, against the characteriser's limit of 10 %, and 4.0 ps (D) and 4.8 ps
(SCB) later it meets the limit, in a sweep of the bench in 0.2 ps steps on the extracted cell of this
release. The cell is therefore held to work 5 ps or 5 % (the larger) past the figure, and to be disturbed
30 % short of it. A figure off by a factor of 2 still fails, and 30 % short of the SCB rise hold the cell
does not write at all. D's rise and fall setup lie within 6 % of each other (0.100 and 0.106 ns), so a swap
of those two edges is not caught here."""

import re
import subprocess

import pytest

from ignis import ROOT, spec
from liberty_text import group

CORNER = spec.load().corner("tt_025C_1v80")
LIB = ROOT / "lib" / f"ignis__{CORNER.name}.lib"
REFERENCE_SLEW = 0.15
SHORT = 0.3
EARLY = -2.0
LATE = 1.10


def constraint(kind: str, pin: str, edge: str) -> float:
    body = group(group(LIB.read_text(), "cell (cpff_1)"), f"pin ({pin})")
    for timing in re.findall(r"timing \(\) \{.*?\n {12}\}", body, re.DOTALL):
        if f"timing_type : {kind};" in timing:
            table = group(timing, f"{edge}_constraint (")
            clock, pin = (
                [float(value) for value in re.search(rf'{axis} \("([^"]*)"\)', table).group(1).split(",")]
                for axis in ("index_1", "index_2"))
            rows = re.findall(r'"([^"]*)"', table.split("values")[1])
            return float(rows[clock.index(REFERENCE_SLEW)].split(",")[pin.index(REFERENCE_SLEW)])
    raise AssertionError(f"no {kind} on {pin}")


def trials(tmp_path, offsets, **params) -> dict[float, dict[str, float]]:
    command = ["signoff", "sim", "signoff/ignis.toml", "cpff_1_constraint", "--corner", CORNER.name, "-j", "1",
               "--out", str(tmp_path / "sim"), "--at", "offset=" + ",".join(f"{value:.6f}" for value in offsets)]
    for name, value in params.items():
        command += ["--at", f"{name}={value}"]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert out.returncode == 0, out.stdout + out.stderr
    found = {}
    for line in out.stdout.splitlines():
        match = re.match(r"cpff_1_constraint \S+ offset=(\S+)[^:]*: (.*)$", line)
        if match:
            found[round(float(match.group(1)), 6)] = {
                name: float(value.split("..")[0])
                for name, value in (item.split("=") for item in match.group(2).split(", "))}
    assert len(found) == len(offsets), out.stdout
    return [found[round(value, 6)] for value in offsets]


def takes(figures, level: bool, settled: float) -> bool:
    """Q reaches the new level, no more than 10 % later than with the pin far from the edge."""
    vdd = CORNER.vdd
    there = figures["q_read"] > 0.9 * vdd if level else figures["q_read"] < 0.1 * vdd
    return there and figures.get("clk_q_ns", float("inf")) <= LATE * settled


def keeps(figures, level: bool) -> bool:
    """Q never leaves its rail by more than 10 %."""
    vdd = CORNER.vdd
    return figures["q_bottom"] > 0.9 * vdd if level else figures["q_top"] < 0.1 * vdd


def short(value: float) -> float:
    return value - SHORT * abs(value)


def past(value: float) -> float:
    return value + max(0.005, 0.05 * abs(value))


def test_d_setup_works_past_the_figure_and_not_short_of_it(tmp_path):
    setup = constraint("setup_rising", "D", "rise")
    # D rises before the clock by the setup; Q was 0
    far, at, near = trials(tmp_path, [EARLY, -past(setup), -short(setup)], pin=0, start=0, other=0, q0=0)
    settled = far["clk_q_ns"]
    assert takes(at, True, settled), (setup, at, settled)
    assert not takes(near, True, settled), (setup, near, settled)


def test_scb_hold_of_the_rise_works_past_the_figure_and_not_short_of_it(tmp_path):
    hold = constraint("hold_rising", "SCB", "rise")
    # SCB rises after the clock by the hold, D = 1 is taken; Q was 0
    far, at, near = trials(tmp_path, [-EARLY, past(hold), short(hold)], pin=1, start=0, other=1, q0=0)
    settled = far["clk_q_ns"]
    assert takes(at, True, settled), (hold, at, settled)
    assert not takes(near, True, settled), (hold, near, settled)


def test_scb_hold_of_the_fall_works_past_the_figure_and_not_short_of_it(tmp_path):
    hold = constraint("hold_rising", "SCB", "fall")
    # SCB falls after the clock by the hold, so the cell keeps its 0 against D = 1
    at, near = trials(tmp_path, [past(hold), short(hold)], pin=1, start=1, other=1, q0=0)
    assert keeps(at, False), (hold, at)
    assert not keeps(near, False), (hold, near)
