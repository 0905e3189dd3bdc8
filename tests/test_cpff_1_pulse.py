"""The committed min_pulse_width_high of cpff_1 against a second simulation: the bench cpff_1_pulse, a deck written
apart from the characteriser, on the netlist that `signoff sim` extracts, at both corners, for both values and at
the CK slew of the Liberty's own CK max_transition, the slew at which the characteriser searches the pulse.

The bench stores the complement with a clock pulse of its own instead of `.nodeset`, drives CK from a behavioural
source, and takes a 1 ps step. On the layout before the cpff_1 revision a sweep of its widths put its own limit
within 1 ps of the searched figure at both corners (0.2062 ns at tt, 0.2843 ns at ss), so the cell is held to
write 5 ps past the figure and to fail 30 % short of it."""

import re
import subprocess

import pytest

from ignis import ROOT, spec
from liberty_text import group

CORNERS = list(spec.load().corners)
PAST = 0.005
SHORT = 0.3
FAR = 2.0
LATE = 1.10


def clock_pin(corner) -> dict[str, float]:
    """min_pulse_width_high and max_transition of CK in the corner's committed Liberty."""
    text = (ROOT / "lib" / f"ignis__{corner.name}.lib").read_text()
    body = group(group(text, "cell (cpff_1)"), "pin (CK)")
    found = dict(re.findall(r"^\s*(min_pulse_width_high|max_transition) : (\S+);", body, re.MULTILINE))
    assert set(found) == {"min_pulse_width_high", "max_transition"}, body
    return {key: float(value) for key, value in found.items()}


def trials(tmp_path, corner, widths, value: int, slew: float) -> list[dict[str, float]]:
    command = ["signoff", "sim", "signoff/ignis.toml", "cpff_1_pulse", "--corner", corner.name, "-j", "1",
               "--out", str(tmp_path / "sim"), "--at", "width=" + ",".join(f"{width:.6f}" for width in widths),
               "--at", f"value={value}", "--at", f"slew={slew}"]
    out = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert out.returncode == 0, out.stdout + out.stderr
    found = {}
    for line in out.stdout.splitlines():
        match = re.match(r"cpff_1_pulse \S+ ([^:]*): (.*)$", line)
        if match:
            params = dict(item.split("=") for item in match.group(1).split())
            found[round(float(params["width"]), 6)] = {
                name: float(number.split("..")[0])
                for name, number in (item.split("=") for item in match.group(2).split(", "))}
    assert len(found) == len(widths), out.stdout
    return [found[round(width, 6)] for width in widths]


def takes(figures, value: int, settled: float, vdd: float) -> bool:
    """Q reaches the new rail, no more than 10 % later than after a long pulse."""
    there = figures["q_read"] > 0.9 * vdd if value else figures["q_read"] < 0.1 * vdd
    return there and figures.get("clk_q_ns", float("inf")) <= LATE * settled


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_clock_pulse_writes_past_the_figure_and_not_short_of_it(tmp_path, corner, value):
    pin = clock_pin(corner)
    width = pin["min_pulse_width_high"]
    far, past, short = trials(tmp_path, corner, [FAR, width + PAST, width * (1 - SHORT)], value,
                              pin["max_transition"])
    vdd = corner.vdd
    # the first pulse stored the complement
    for figures in (far, past, short):
        assert (figures["q_stored"] < 0.1 * vdd) if value else (figures["q_stored"] > 0.9 * vdd), figures
    settled = far["clk_q_ns"]
    assert takes(far, value, settled, vdd), far
    assert takes(past, value, settled, vdd), (width, past, settled)
    assert not takes(short, value, settled, vdd), (width, short, settled)
