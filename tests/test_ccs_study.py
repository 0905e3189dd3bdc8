import shutil

import pytest

from ignis import ccs_study, spec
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
def test_check_fails_past_tolerance(sweep):
    with pytest.raises(StudyError, match="L=0.15"):
        ccs_study.check("L=0.15", 100.0, sweep)


@pytest.mark.parametrize("sweep", [109.5, 90.5])
def test_check_passes_inside_tolerance(sweep):
    assert ccs_study.check("L=0.15", 100.0, sweep) == pytest.approx((sweep - 100.0) / 100.0)


def test_pick_takes_lowest_product():
    rising = {"0p15": 2.0e-8, "0p25": 6.4e-9, "0p50": 1.1e-8}
    falling = dict(reversed(rising.items()))
    assert ccs_study.pick(rising) == "0p25"
    assert ccs_study.pick(falling) == "0p25"
    assert ccs_study.pick({"0p15": 1.0e-9, "0p50": 2.0e-9}) == "0p15"
    assert ccs_study.pick({"0p15": 2.0e-9, "0p50": 1.0e-9}) == "0p50"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
def test_typical_corner_runs(tmp_path):
    corner = next(c for c in spec.load().corners if c.process == "tt")
    figures = ccs_study.run_corner(corner, tmp_path)
    for tag in ccs_study.LENGTHS:
        assert 100 < figures[f"ron_w_{tag}"] < 10_000
