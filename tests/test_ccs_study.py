import os
import shutil
import subprocess
import sys

import pytest

from ignis import ROOT, ccs_study, spec
from ignis.ccs_study import StudyError

NAMES = ["ron_w_0p15", "ioff_pa_0p15"]
GOOD = "Circuit: ccs study\nron_w_0p15 = 7.819478e+02\nioff_pa_0p15 = 1.015488e+00\n"


def test_parse_reads_figures():
    assert ccs_study.parse("tt", GOOD, NAMES) == {"ron_w_0p15": 781.9478, "ioff_pa_0p15": 1.015488}


def test_parse_fails_on_missing_figure():
    text = GOOD.replace("ioff_pa_0p15 = 1.015488e+00\n", "")
    with pytest.raises(StudyError, match="tt: figure ioff_pa_0p15 missing"):
        ccs_study.parse("tt", text, NAMES)


@pytest.mark.parametrize(
    "line",
    ["ron_w_0p15 = 7.8e+02x", "ron_w_0p15 7.8e+02", "ron_w_0p15 = nan", "ron_w_0p15 = -7.8e+02"],
)
def test_parse_fails_on_garbled_line(line):
    text = GOOD.replace("ron_w_0p15 = 7.819478e+02", line)
    with pytest.raises(StudyError, match="tt: figure ron_w_0p15"):
        ccs_study.parse("tt", text, NAMES)


def test_parse_fails_on_ngspice_error():
    text = GOOD + "Error: no such function as sum,\n"
    with pytest.raises(StudyError, match="tt: ngspice reported 'Error: no such function"):
        ccs_study.parse("tt", text, NAMES)


@pytest.mark.parametrize("sweep", [110.5, 89.5])
def test_ron_check_fails_past_tolerance(sweep):
    with pytest.raises(StudyError, match="tt L=0.15: sweep gives Ron x W"):
        ccs_study.check("tt L=0.15", "Ron x W", "ohm um", 100.0, sweep, ccs_study.RON_TOLERANCE)


@pytest.mark.parametrize("sweep", [109.5, 90.5])
def test_ron_check_passes_inside_tolerance(sweep):
    difference = ccs_study.check("tt L=0.15", "Ron x W", "ohm um", 100.0, sweep, ccs_study.RON_TOLERANCE)
    assert difference == pytest.approx((sweep - 100.0) / 100.0)


@pytest.mark.parametrize("sweep", [0.1105, 0.0895])
def test_ioff_check_fails_past_tolerance(sweep):
    assert ccs_study.IOFF_TOLERANCE == 0.10
    with pytest.raises(StudyError, match="ss_100C_1v60 L=0.25: sweep gives Ioff"):
        ccs_study.check("ss_100C_1v60 L=0.25", "Ioff", "pA/um", 0.1, sweep, ccs_study.IOFF_TOLERANCE)


@pytest.mark.parametrize("sweep", [0.1095, 0.0905])
def test_ioff_check_passes_inside_tolerance(sweep):
    difference = ccs_study.check("tt L=0.25", "Ioff", "pA/um", 0.1, sweep, ccs_study.IOFF_TOLERANCE)
    assert difference == pytest.approx((sweep - 0.1) / 0.1)


def test_pick_takes_lowest_product():
    rising = {"0p15": 2.0e-8, "0p25": 6.4e-9, "0p50": 1.1e-8}
    falling = dict(reversed(rising.items()))
    assert ccs_study.pick(rising) == "0p25"
    assert ccs_study.pick(falling) == "0p25"
    assert ccs_study.pick({"0p15": 1.0e-9, "0p50": 2.0e-9}) == "0p15"
    assert ccs_study.pick({"0p15": 2.0e-9, "0p50": 1.0e-9}) == "0p50"


def run_study(*arguments):
    # without PDK_ROOT the study stops before ngspice if an input check lets a bad file through
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    return subprocess.run(
        [sys.executable, "-m", "ignis.ccs_study", *map(str, arguments)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_missing_spec_fails_without_report(tmp_path):
    missing = tmp_path / "absent.toml"
    report = tmp_path / "report.md"
    result = run_study("--spec", missing, "--report", report)
    assert result.returncode != 0
    assert f"{missing}: specification not found" in result.stderr
    assert not report.exists()


def test_garbled_spec_fails_and_keeps_report(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('kit = "sky130\n[[corner]\nname = tt\n')
    report = tmp_path / "report.md"
    report.write_text("earlier report\n")
    result = run_study("--spec", garbled, "--report", report)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert "PDK_ROOT" not in result.stderr
    assert report.read_text() == "earlier report\n"


def test_garbled_spec_fails_without_report(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]]\nname = = 1\n")
    report = tmp_path / "report.md"
    result = run_study("--spec", garbled, "--report", report)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert not report.exists()


def test_report_directory_fails(tmp_path):
    result = run_study("--report", tmp_path)
    assert result.returncode != 0
    assert f"{tmp_path}: report path is a directory" in result.stderr


def test_typical_corner_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = next(c for c in spec.load().corners if c.process == "tt")
    figures = ccs_study.run_corner(corner, tmp_path)
    for tag in ccs_study.LENGTHS:
        assert 100 < figures[f"ron_w_{tag}"] < 10_000
