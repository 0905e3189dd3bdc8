import re

import pytest

from cell_bench import planted, ran, run, standin

HEALTHY = {"offset": 0, "width": "150p", "open": 0.5, "need0": "40p", "need1": "60p", "q_rise": "150p",
           "q_fall": "150p"}
# the stand-in's pulse and write times come out about 1 ps long, the search's step is under 1 ps
CLOSE_PS = 2.5


def only(runs):
    assert len(runs) == 1, list(runs)
    return next(iter(runs.values()))


@pytest.mark.parametrize("need0, need1, least", [(40, 60, "1"), (60, 40, "0")])
def test_margins_are_the_pulse_less_each_write_time_and_the_lesser_is_taken(tmp_path, need0, need1, least):
    out, runs = run(tmp_path, "cpff_1_write", standin(**dict(HEALTHY, need0=f"{need0}p", need1=f"{need1}p")))
    assert ran(out), out.stdout + out.stderr
    found = only(runs).figures
    assert found["pulse_ps"] == pytest.approx(150, abs=CLOSE_PS)
    assert found["write_margin_0_ps"] == pytest.approx(150 - need0, abs=CLOSE_PS)
    assert found["write_margin_1_ps"] == pytest.approx(150 - need1, abs=CLOSE_PS)
    assert found["write_margin_ps"] == found[f"write_margin_{least}_ps"]


@pytest.mark.parametrize("need1, writes", [(140, True), (160, False)])
def test_a_pulse_just_short_of_the_write_time_fails_the_run(tmp_path, need1, writes):
    out, runs = run(tmp_path, "cpff_1_write", standin(**dict(HEALTHY, need1=f"{need1}p")))
    result = only(runs)
    if writes:
        assert ran(out), out.stdout + out.stderr
        assert 0 < result.figures["write_margin_ps"] < 150 - need1 + CLOSE_PS
    else:
        assert out.returncode != 0
        assert "the natural pulse does not write 1" in out.stdout
        assert "write_margin_ps" not in result.figures
        assert result.figures["write_margin_0_ps"] == pytest.approx(150 - 40, abs=CLOSE_PS)


@pytest.mark.parametrize("offset, writes", [(0.099, True), (0.101, False)])
def test_a_read_past_a_tenth_of_vdd_is_no_write(tmp_path, offset, writes):
    out, runs = run(tmp_path, "cpff_1_write", standin(**dict(HEALTHY, offset=offset)))
    assert (out.returncode == 0) == writes, out.stdout + out.stderr
    assert ("write_margin_ps" in only(runs).figures) == writes


def test_a_copy_that_does_not_start_opposite_fails_the_run(tmp_path):
    text = re.sub(r"^bm .*$", "bm 0 m i = -v(m) / 10k", standin(**HEALTHY), flags=re.MULTILINE)
    out, _ = run(tmp_path, "cpff_1_write", text)
    assert out.returncode != 0
    assert "did not start in the state opposite" in out.stdout


def test_a_cell_without_the_nor_output_fails_the_run(tmp_path):
    text = standin(**HEALTHY).replace("ck_b", "nor_out")
    out, _ = run(tmp_path, "cpff_1_write", text)
    assert out.returncode != 0 and not ran(out)
    assert "ck_b" in out.stdout


def test_weak_write_devices_fail_the_write(tmp_path):
    # at ss the schematic writes both values with VGND at the budget; tt is a listed miss of the schematic
    out, runs = run(tmp_path, "cpff_1_write", planted(tmp_path, "weak_write.patch"), corner="ss_100C_1v60")
    result = only(runs)
    failed = out.returncode != 0 and "the natural pulse does not write" in out.stdout
    assert failed or result.figures["write_margin_ps"] < 0, out.stdout
