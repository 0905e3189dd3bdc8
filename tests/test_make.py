import fcntl
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from ignis import ROOT

FLOW_HOME = Path("/opt/orfs/flow")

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


HEAD = (ROOT / "Makefile").read_text().split("\n.PHONY")[0]


def timed(step, *words, env=None):
    """The Makefile's timed macro alone, around one step."""
    return subprocess.run(["make", "--no-print-directory", "-f", "-", "probe", *words], cwd=ROOT,
                          input=f"{HEAD}\nprobe:\n\t@{step}\n", capture_output=True, text=True, timeout=60,
                          env=env)


def test_timed_step_keeps_its_status_for_the_caller():
    # the old macro ended in exit, so a caller's || never ran
    result = timed("$(call timed,false,probe) || echo caller saw the failure")
    assert "[time] probe:" in result.stdout
    assert "caller saw the failure" in result.stdout


def test_long_step_prints_while_it_runs():
    result = timed("$(call timed,sleep 5,probe)", "TICK=2")
    assert result.returncode == 0
    assert result.stdout.count("[wait] probe:") >= 2


def test_failing_block_releases_its_lock_at_once(tmp_path):
    # the ticker's sleep inherited the lock and outlived make by up to a second. Output goes to a file,
    # because a pipe's reader would wait for that sleep too and hide it.
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text(FAILING_FLOW)
    (flow / "platforms").symlink_to(FLOW_HOME / "platforms")
    words = ["block", f"FLOW_HOME={flow}", f"BLOCK={tmp_path}/block", f"BLOCK_LOCK={tmp_path}/block.lock", "TICK=1"]
    for k in range(6):
        log = tmp_path / f"make{k}.log"
        with open(log, "w") as handle:
            subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT, stdout=handle,
                           stderr=subprocess.STDOUT, timeout=120)
        text = log.read_text()
        assert "ORFS failed in stage 2_1_floorplan" in text, text
        assert "another make block holds" not in text


def test_progress_keeps_every_beat_when_the_ticker_runs_late(tmp_path):
    # a slow date stands in for a busy machine: each pass of the ticker then takes about 1.6 s, and a test
    # of elapsed % TICK == 0 once a pass skipped beats
    shim = tmp_path / "bin"
    shim.mkdir()
    (shim / "date").write_text(f"#!/bin/bash\nsleep 0.6\nexec {shutil.which('date')} \"$@\"\n")
    (shim / "date").chmod(0o755)
    env = {**os.environ, "PATH": f"{shim}:{os.environ['PATH']}"}
    tick = 2
    result = timed("$(call timed,sleep 11,probe)", f"TICK={tick}", env=env)
    assert result.returncode == 0, result.stderr
    beats = [int(value) for value in re.findall(r"^\[wait\] probe: (\d+) s$", result.stdout, re.MULTILINE)]
    total = int(re.search(r"^\[time\] probe: (\d+) s$", result.stdout, re.MULTILINE).group(1))
    assert beats == sorted(beats)
    for k in range(1, (total - 2) // tick + 1):
        assert any(k * tick <= beat < (k + 1) * tick for beat in beats), (k, beats)


# a step that starts a child, as the characteriser starts ngspice and signoff starts Magic, and writes late
STEP = """\
#!/bin/bash
( sleep 12; echo late > "$1/child.out" ) &
echo $! > "$1/child.pid"
sleep 12 &
echo $$ > "$1/step.pid"
wait
echo late > "$1/step.out"
"""


def session_processes(session: int) -> list[int]:
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[3]) == session:
            found.append(int(stat.parent.name))
    return found


def test_sigterm_to_make_stops_the_whole_step(tmp_path):
    step = tmp_path / "step.sh"
    step.write_text(STEP)
    step.chmod(0o755)
    makefile = tmp_path / "Makefile"
    makefile.write_text(f"{HEAD}\nprobe:\n\t@$(call timed,{step} {tmp_path},probe)\n")
    start = time.monotonic()
    with open(tmp_path / "make.log", "w") as log:
        process = subprocess.Popen(["make", "--no-print-directory", "-f", str(makefile), "probe", "TICK=1"],
                                   cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
    try:
        while not (tmp_path / "step.pid").exists():
            assert time.monotonic() - start < 4, "the step did not start"
            time.sleep(0.1)

        # make alone, as kill PID does; the step would write 12 s after it started
        process.send_signal(signal.SIGTERM)
        stop = time.monotonic()
        process.wait(timeout=10)
        while session_processes(process.pid) and time.monotonic() - stop < 6:
            time.sleep(0.1)
        assert session_processes(process.pid) == []
    finally:
        for pid in session_processes(process.pid):
            os.kill(pid, signal.SIGKILL)
    assert not (tmp_path / "step.out").exists() and not (tmp_path / "child.out").exists()
    assert "[time] probe:" in (tmp_path / "make.log").read_text()


# stands in for python3.11: -m venv DIR makes DIR/bin/python a copy of it
PYTHON = """\
#!/bin/bash
if [ "$1 $2" = "-m venv" ]; then mkdir -p "$3/bin" && cp "$0" "$3/bin/python"; echo "stub: venv"; exit 0; fi
echo "stub: $*"
"""


def test_venv_says_what_it_does_before_the_venv_is_made(tmp_path):
    python = tmp_path / "python"
    python.write_text(PYTHON)
    python.chmod(0o755)
    result = make("venv", f"VENV={tmp_path}/venv", f"PYTHON={python}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith(f"make venv: {tmp_path}/venv with {python}")
    assert lines.index("stub: venv") > 0
    assert any(line.startswith("stub: -m pip install") for line in lines)
    assert (tmp_path / "venv" / ".installed").exists()
