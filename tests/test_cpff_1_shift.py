import re

import pytest

from cell_bench import SCHEMATIC, planted, ran, run, standin

HEALTHY = {"offset": 0, "width": "100p", "open": 0.5, "need0": "30p", "need1": "30p", "q_rise": "150p",
           "q_fall": "150p"}
SKEWS = ["skew_rise_fast_ps", "skew_fall_fast_ps", "skew_rise_slow_ps", "skew_fall_slow_ps"]
# the search's bracket is (600 - (-300)) ps / 2 ** 9
STEP_PS = 900 / 2 ** 9


def only(runs):
    assert len(runs) == 1, list(runs)
    return next(iter(runs.values()))


@pytest.mark.parametrize("offset, errors", [(0.099, 0), (0.101, 14)])
def test_a_read_past_a_tenth_of_vdd_is_an_error(tmp_path, offset, errors):
    out, runs = run(tmp_path, "cpff_1_shift", standin(**dict(HEALTHY, offset=offset)), "search=0")
    assert ran(out), out.stdout + out.stderr
    assert only(runs).figures["errors"] == errors


# the skew of a data edge follows the delay of the Q edge that races it (Q falls while the rise passes),
# and a CK that opens the pass gates late (open = 0.7) shortens the pulse at the slow edge
@pytest.mark.parametrize("params, least", [
    ({"q_rise": "150p", "q_fall": "200p", "open": 0.7}, "skew_fall_fast_ps"),
    ({"q_rise": "200p", "q_fall": "150p", "open": 0.3}, "skew_rise_slow_ps"),
])
def test_the_least_skew_is_taken_over_edges_and_slews(tmp_path, params, least):
    out, runs = run(tmp_path, "cpff_1_shift", standin(**dict(HEALTHY, **params)))
    assert ran(out), out.stdout + out.stderr
    found = only(runs).figures
    assert found["errors"] == 0
    values = {name: found[name] for name in SKEWS}
    assert min(values, key=values.get) == least
    assert sorted(values.values())[1] - values[least] > 5 * STEP_PS
    assert found["skew_ps"] == values[least]


def test_a_shift_that_never_fails_prints_no_skew(tmp_path):
    out, runs = run(tmp_path, "cpff_1_shift", standin(**dict(HEALTHY, q_rise="700p", q_fall="700p")))
    assert ran(out), out.stdout + out.stderr
    result = only(runs)
    assert result.figures["errors"] == 0
    assert not set(SKEWS + ["skew_ps"]) & set(result.figures)
    assert result.log.count("the shift holds up to the highest skew tried") == 4


def test_a_shift_that_fails_at_the_lowest_skew_says_so(tmp_path):
    out, runs = run(tmp_path, "cpff_1_shift", standin(**dict(HEALTHY, width="700p", q_rise="50p", q_fall="50p")))
    assert ran(out), out.stdout + out.stderr
    result = only(runs)
    assert result.figures["errors"] > 0
    assert result.figures["skew_ps"] == -300
    assert "the shift fails already at the lowest skew tried" in result.log


def test_a_cell_without_its_output_fails_the_run(tmp_path):
    text = re.sub(r"^bq .*\n", "", standin(**HEALTHY), flags=re.MULTILINE)
    out, _ = run(tmp_path, "cpff_1_shift", text, "search=0")
    assert out.returncode != 0 and not ran(out)


def test_a_pulse_far_too_long_fails_the_shift(tmp_path):
    out, runs = run(tmp_path, "cpff_1_shift", planted(tmp_path, "long_pulse.patch"))
    assert ran(out), out.stdout + out.stderr
    found = only(runs).figures
    assert found["errors"] > 0 or found["skew_ps"] < 0, found


def test_the_searched_skew_agrees_with_plain_transients(tmp_path):
    out, runs = run(tmp_path / "search", "cpff_1_shift", SCHEMATIC.read_text())
    assert ran(out), out.stdout + out.stderr
    skew = only(runs).figures["skew_rise_fast_ps"]
    assert 0 < skew < 300

    # the shift holds a few ps short of the bracket's holding end, and fails a few ps past the skew
    holds, fails = skew - STEP_PS - 3, skew + 3
    out, runs = run(tmp_path / "plain", "cpff_1_shift", SCHEMATIC.read_text(), "search=0",
                    f"skew_rise={holds:.3f}p,{fails:.3f}p")
    assert ran(out), out.stdout + out.stderr
    assert len(runs) == 2
    errors = sorted((name, result.figures["errors_fast"]) for name, result in runs.items())
    by_skew = {float(re.search(r"skew_rise_(-?[0-9.]+)p", name).group(1)): value for name, value in errors}
    assert by_skew[round(holds, 3)] == 0
    assert by_skew[round(fails, 3)] > 0
