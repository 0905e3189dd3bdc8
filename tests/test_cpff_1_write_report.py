import subprocess
import sys

import pytest

from ignis import ROOT

SCRIPT = ROOT / "benches" / "cpff_1_write_report.py"
CORNER = "ss_100C_1v60"
HSA = "set num_threads=1\nset ngbehavior=hsa\n"


def sample_log(margin0, margin1, pulse0=160.0, pulse1=161.0):
    lines = [f"pulse_0_ps = {pulse0}", f"pulse_1_ps = {pulse1}"]
    for value, margin in (("0", margin0), ("1", margin1)):
        if margin is None:
            lines.append(f"error: the natural pulse does not write {value}")
        else:
            lines.append(f"write_margin_{value}_ps = {margin}")
    if None not in (margin0, margin1):
        lines.append(f"write_margin_ps = {min(margin0, margin1)}")
    return "\n".join(lines) + "\nngspice-45 done\n"


def runs(tmp_path, margins, init=HSA, view="* cpff_1", options="gmin=1e-15"):
    """A signoff sim folder with one sample a pair of margins, seeds 101, 102, ..."""
    (tmp_path / "spice").mkdir(parents=True)
    (tmp_path / "spice" / ".spiceinit").write_text(init)
    for number, pair in enumerate(margins, 1):
        folder = tmp_path / "spec" / "cpff_1_write" / f"{CORNER}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run at ss, 1.6 V, 100 C\n.option seed={100 + number} {options}\n")
        (folder / "run.log").write_text(sample_log(*pair) if isinstance(pair, tuple) else pair)
        (folder / "cells.spice").write_text(f"* The cells of bench cpff_1_write\n{view}\n.subckt cpff_1\n.ends\n")
    return tmp_path


def report(folder, count):
    out = folder / "report.md"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corner", CORNER, "--samples", str(count),
                           "--command", "signoff sim signoff/ignis.toml cpff_1_write", "--revision", "cd85b5c",
                           "--report", str(out)],
                          capture_output=True, text=True, timeout=60)
    return done, out.read_text() if out.exists() else None


@pytest.mark.parametrize("margins, least", [
    ([(30.0, 12.5), (25.0, 14.0)], "12.5 ps, the write of 1 in sample 1 (seed 101)"),
    ([(25.0, 14.0), (30.0, 12.5)], "12.5 ps, the write of 1 in sample 2 (seed 102)"),
    ([(12.5, 30.0), (25.0, 14.0)], "12.5 ps, the write of 0 in sample 1 (seed 101)"),
])
def test_the_least_margin_is_found_over_values_and_samples(tmp_path, margins, least):
    done, text = report(runs(tmp_path, margins), len(margins))
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"The least margin is {least}." in text
    assert "| 2 | 102 | 160.0 |" in text
    assert "ngbehavior=hsa" in text and "signoff sim signoff/ignis.toml cpff_1_write" in text
    assert "the schematic of cpff_1 (cells/cpff_1/cpff_1.spice) at revision cd85b5c" in text


@pytest.mark.parametrize("margin, status", [(0.0, 0), (-0.01, 1)])
def test_a_margin_just_below_zero_fails(tmp_path, margin, status):
    done, text = report(runs(tmp_path, [(20.0, margin)]), 1)
    assert done.returncode == status, done.stdout + done.stderr
    assert text is not None


def test_a_sample_that_does_not_write_is_listed_and_fails(tmp_path):
    done, text = report(runs(tmp_path, [(20.0, 10.0), (21.0, None)], view="* cpff_1, extracted by Magic"), 2)
    assert done.returncode == 1
    assert "| 2 | 102 | 160.0 | 21.0 | 161.0 | not written |" in text
    assert "does not write in 1 of 2 samples: 2 (seed 102)" in text
    assert "the extracted layout of cpff_1" in text


@pytest.mark.parametrize("case", ["missing sample", "garbled log", "no hsa", "default gmin", "wrong least",
                                  "unknown netlist"])
def test_unreadable_runs_fail_without_a_report(tmp_path, case):
    margins = [(20.0, 10.0), (21.0, 11.0)]
    count, init, view, options = 2, HSA, "* cpff_1", "gmin=1e-15"
    if case == "missing sample":
        count = 3
    if case == "garbled log":
        margins[1] = "pulse_0_ps = 160\npulse_1_ps = 161\nwrite_margin_0_ps = twenty\n"
    if case == "no hsa":
        init = "set num_threads=1\n"
    if case == "default gmin":
        options = "gmin=1e-12"
    if case == "wrong least":
        margins[1] = sample_log(21.0, 11.0).replace("write_margin_ps = 11.0", "write_margin_ps = 21.0")
    if case == "unknown netlist":
        view = "* some other cell"
    done, text = report(runs(tmp_path, margins, init=init, view=view, options=options), count)
    assert done.returncode == 2, done.stdout + done.stderr
    assert text is None
