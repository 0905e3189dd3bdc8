import fcntl
import subprocess

from ignis import ROOT

# a flow that fails in its floorplan stage, in place of OpenROAD-flow-scripts
FAILING_FLOW = """\
finish:
\t@echo Running synth_odb.tcl, stage 1_synth
\t@echo Running floorplan.tcl, stage 2_1_floorplan
\t@echo floorplan broke here; exit 1
"""


def make(*words, timeout=120):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


def test_failing_block_names_the_stage_and_shows_the_log(tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text(FAILING_FLOW)
    result = make("block-flow", f"FLOW_HOME={flow}", f"BLOCK={tmp_path}/block")
    assert result.returncode != 0
    assert "ORFS failed in stage 2_1_floorplan" in result.stdout
    assert "floorplan broke here" in result.stdout
    assert "[time] block:" in result.stdout


def test_second_block_in_one_clone_stops_with_a_message(tmp_path):
    lock = tmp_path / "block.lock"
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        result = make("block", f"BLOCK_LOCK={lock}", f"BLOCK={tmp_path}/block", timeout=30)
    assert result.returncode != 0
    assert f"another make block holds {lock}" in result.stdout
    assert not (tmp_path / "block").exists()


def timed(step, *words):
    """The Makefile's timed macro alone, around one step."""
    head = (ROOT / "Makefile").read_text().split("\n.PHONY")[0]
    return subprocess.run(["make", "--no-print-directory", "-f", "-", "probe", *words], cwd=ROOT,
                          input=f"{head}\nprobe:\n\t@{step}\n", capture_output=True, text=True, timeout=30)


def test_timed_step_keeps_its_status_for_the_caller():
    # the old macro ended in exit, so a caller's || never ran
    result = timed("$(call timed,false,probe) || echo caller saw the failure")
    assert "[time] probe:" in result.stdout
    assert "caller saw the failure" in result.stdout


def test_long_step_prints_while_it_runs():
    result = timed("$(call timed,sleep 5,probe)", "TICK=2")
    assert result.returncode == 0
    assert result.stdout.count("[wait] probe:") >= 2
