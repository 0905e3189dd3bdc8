import dataclasses
import functools
import os
import re
import shutil
import signal
import subprocess
import sys
import time

import pytest

import ignis.cells
from ignis import ROOT, spec
from ignis.cells import LIBRARY, cell
from ignis.char import __main__ as char
from ignis.char import inputs, netlist, run

MODELS = ROOT / "tests" / "cases" / "char" / "models.lib"
CORNERS = list(spec.load().corners)
NAMES = [entry.name for entry in LIBRARY]


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A copy of the cells' Verilog models and LEF and of lib/, standing in for the project root."""
    copy = tmp_path / "root"
    for name in NAMES:
        for kind in ("v", "lef"):
            source = ROOT / "cells" / name / f"{name}.{kind}"
            (copy / "cells" / name).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, copy / "cells" / name / source.name)
    shutil.copytree(ROOT / "lib", copy / "lib")
    monkeypatch.setattr(char, "ROOT", copy)
    return copy


@pytest.fixture
def netlists(tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    for name in NAMES:
        shutil.copy(ROOT / "cells" / name / f"{name}.spice", folder / f"{name}.spice")
    return folder


def snapshot(*folders) -> dict:
    return {path: path.read_bytes() for folder in folders for path in sorted(folder.rglob("*")) if path.is_file()}


def arguments(tmp_path, netlists, *extra) -> list[str]:
    return [*extra, "--netlists", str(netlists), "--out", str(tmp_path / "out"), "--models", str(MODELS),
            "--jobs", "2"]


def only_error(capsys) -> str:
    err = capsys.readouterr().err
    assert "Traceback" not in err
    lines = err.strip().splitlines()
    assert len(lines) == 1, err
    return lines[0]


# Verilog models

MODEL = "module bufv_2 (input A, output X, inout VPWR, inout VGND, inout GND);\n    buf (X, A);\nendmodule\n"


@pytest.mark.parametrize("content, fault", [
    (None, "Verilog model not found"),
    (MODEL.replace("endmodule\n", ""), "expected one endmodule, found 0"),
    (MODEL + "endmodule\n", "expected one endmodule, found 2"),
    (MODEL.encode() + b"// \xff\n", "not UTF-8 text"),
    (MODEL.replace("bufv_2", "bufv_4"), "expected module bufv_2, found bufv_4"),
])
def test_bad_verilog_model_fails_before_any_write(tmp_path, root, netlists, capsys, content, fault):
    path = root / "cells" / "bufv_2" / "bufv_2.v"
    if content is None:
        path.unlink()
    elif isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    before = snapshot(root)

    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 2
    assert only_error(capsys).startswith(f"error: {path}: {fault}")
    assert not (tmp_path / "out").exists()
    assert snapshot(root) == before


@pytest.mark.parametrize("bad", NAMES)
def test_commit_with_one_bad_model_changes_nothing(tmp_path, root, netlists, capsys, bad):
    path = root / "cells" / bad / f"{bad}.v"
    path.write_text(path.read_text() + "endmodule\n")
    (tmp_path / "out" / "lib").mkdir(parents=True)
    (tmp_path / "out" / "lib" / "kept.lib").write_text("library (kept) {}\n")
    before = snapshot(root, tmp_path / "out")

    assert char.main(arguments(tmp_path, netlists, "--commit")) == 2
    assert re.fullmatch(re.escape(f"error: {path}: ") + ".*endmodule.*", only_error(capsys))
    assert snapshot(root, tmp_path / "out") == before


def test_clocked_cell_without_its_latch_nodes_fails_before_any_write(tmp_path, root, netlists, capsys):
    path = netlists / "cpff_1.spice"
    path.write_text(re.sub(r"\bmb\b", "nb", path.read_text()))
    assert char.main(arguments(tmp_path, netlists, "cpff_1")) == 2
    assert only_error(capsys) == f"error: {path}: latch node mb of cpff_1 is not in the netlist"
    assert not (tmp_path / "out").exists()


def test_latch_node_is_read_from_node_positions_only(tmp_path, root, netlists, capsys):
    # m=1 on a device once stood in for the renamed latch node m, and ngspice then failed every vector
    path = netlists / "cpff_1.spice"
    text = re.sub(r"\bm\b", "m_latch", path.read_text())
    card = "XMN13 Q mb GND GND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15"
    assert card in text
    path.write_text(text.replace(card, card + " m=1"))

    assert char.main(arguments(tmp_path, netlists, "cpff_1")) == 2
    assert only_error(capsys) == f"error: {path}: latch node m of cpff_1 is not in the netlist"
    assert not (tmp_path / "out").exists()


def test_nodes_of_a_netlist():
    text = "\n".join([
        ".subckt cell A Y VPWR GND",
        "* comment n_comment",
        "X1 Y A GND GND nfet m=1 w=0.42",
        "X2 Y A",
        "+ VPWR VPWR pfet l=0.15",
        "M3 d g s b nmos l=1",
        "C4 c_one c_two 1f",
        "R5 r_one r_two 1k",
        "D6 d_one d_two diode",
        ".ends",
    ])
    assert netlist.nodes(text) == {"A", "Y", "VPWR", "GND", "d", "g", "s", "b", "c_one", "c_two", "r_one",
                                   "r_two", "d_one", "d_two"}


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_jobs_below_one_is_refused(tmp_path, root, netlists, capsys, jobs):
    argv = arguments(tmp_path, netlists, "bufv_2")
    argv[argv.index("--jobs") + 1] = jobs
    assert char.main(argv) == 2
    assert only_error(capsys) == f"error: --jobs {jobs}: at least one core is needed"
    assert not (tmp_path / "out").exists()


# cell descriptors

@pytest.mark.parametrize("change, fault", [
    ({"state": "(D&!SCB) | (IQ&SCB) | E"}, "next_state reads E"),
    ({"state": "(D&!SCB"}, "unbalanced parenthesis"),
    ({"state": None}, "a clocked cell needs its next_state"),
    ({"clock": "CLK"}, "clock CLK is not an input"),
    ({"clock": "SCB"}, "next_state reads SCB"),
    ({"functions": {"Q": "IQ & E"}}, None),
])
def test_bad_descriptor_is_an_input_fault(tmp_path, root, netlists, capsys, monkeypatch, change, fault):
    bad = dataclasses.replace(cell("cpff_1"), **change)
    monkeypatch.setattr(char, "LIBRARY", tuple(bad if entry.name == "cpff_1" else entry for entry in LIBRARY))
    assert char.main(arguments(tmp_path, netlists)) == 2
    line = only_error(capsys)
    assert line.startswith(f"error: {ignis.cells.__file__}: cpff_1: ")
    assert fault is None or fault in line
    assert not (tmp_path / "out").exists()



def test_every_descriptor_of_the_library_holds():
    inputs.check_cells(list(LIBRARY))


# corners of the specification

def spec_copy(tmp_path, monkeypatch, old, new):
    text = spec.SPEC_PATH.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(spec, "load", functools.partial(spec.load, path))
    return path


@pytest.mark.parametrize("old, new, fault", [
    ('name = "tt_025C_1v80"', 'name = "nokit_025C_1v80"',
     "corner nokit_025C_1v80: no section nokit in {models}, so the kit has no such corner"),
    ('name = "tt_025C_1v80"', 'name = "ss_025C_1v80"', "corner ss_025C_1v80: the name gives process ss, the corner tt"),
    ('name = "tt_025C_1v80"', 'name = "tt_024C_1v80"', "corner tt_024C_1v80: the name gives 24 C, the corner 25 C"),
    ('name = "tt_025C_1v80"', 'name = "tt_025C_1v81"', "corner tt_025C_1v81: the name gives 1.81 V, the corner 1.8 V"),
    ('name = "tt_025C_1v80"', 'name = "typical"', "corner typical: the name is not of the form tt_025C_1v80"),
    ('name = "tt_025C_1v80"', 'name = "TT_025C_1v80"', "corner TT_025C_1v80: the name is not of the form tt_025C_1v80"),
])
def test_corner_name_must_be_a_corner_of_the_kit(tmp_path, root, netlists, capsys, monkeypatch, old, new, fault):
    path = spec_copy(tmp_path, monkeypatch, old, new)
    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 2
    assert only_error(capsys) == f"error: {path}: " + fault.format(models=MODELS)
    assert not (tmp_path / "out").exists()


def test_bad_process_is_named(tmp_path, root, netlists, capsys, monkeypatch):
    # the check for a tt corner came first and named no process
    spec_copy(tmp_path, monkeypatch, 'process = "tt"', 'process = "xx"')
    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 2
    assert only_error(capsys) == f"error: {MODELS}, section xx: no such section"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name, process, temp, vdd", [
    ("tt_025C_1v80", "tt", 25, 1.8),
    ("ss_n40C_1v60", "ss", -40, 1.6),
    ("tt_mm_025C_1v80", "tt_mm", 25, 1.8),
])
def test_corner_names_that_hold(tmp_path, name, process, temp, vdd):
    models = tmp_path / "models.lib"
    models.write_text("".join(f".lib {section}\n.param speed=1\n.endl {section}\n" for section in ("tt", "ss", "tt_mm")))
    limits = dataclasses.replace(spec.load(), corners=(spec.Corner(name, process, vdd, temp),))
    inputs.check_corners(limits, models)


# other inputs

@pytest.mark.parametrize("fault", ["missing netlist", "garbled netlist", "missing section", "missing LEF",
                                   "unknown cell"])
def test_input_fault_exits_2_naming_the_file(tmp_path, root, netlists, capsys, fault):
    names, models = ["bufv_2"], MODELS
    if fault == "missing netlist":
        (netlists / "bufv_2.spice").unlink()
        expected = f"{netlists / 'bufv_2.spice'}: netlist not found"
    elif fault == "garbled netlist":
        path = netlists / "bufv_2.spice"
        path.write_text(path.read_text().replace(".ends", "* .ends"))
        expected = f"{path}: no .ends"
    elif fault == "missing section":
        models = tmp_path / "models.lib"
        models.write_text(MODELS.read_text().split(".lib ss")[0])
        shutil.copy(MODELS.parent / "devices.spice", tmp_path)
        expected = f"{models}, section ss: no such section"
    elif fault == "missing LEF":
        (root / "cells" / "bufv_2" / "bufv_2.lef").unlink()
        expected = f"{root / 'cells' / 'bufv_2' / 'bufv_2.lef'}: LEF not found"
    else:
        names = ["nokit_1"]
        expected = "nokit_1"

    argv = [*names, "--netlists", str(netlists), "--out", str(tmp_path / "out"), "--models", str(models)]
    assert char.main(argv) == 2
    line = only_error(capsys)
    assert line.startswith("error: ") and expected in line
    assert not (tmp_path / "out").exists()


def test_help_states_the_exit_status(capsys):
    with pytest.raises(SystemExit) as caught:
        char.main(["--help"])
    assert caught.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "The exit status is 2 when an argument or an input file" in text
    assert "The exit status is 1 when `signoff extract`, a simulation" in text


# failed simulation

def test_unknown_device_leads_with_the_ngspice_error(tmp_path, root, netlists, capsys):
    path = netlists / "bufv_2.spice"
    path.write_text(path.read_text().replace("sky130_fd_pr__nfet_01v8", "nokit_fd_pr__nfet_01v8"))

    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 1
    err = capsys.readouterr().err
    assert "Traceback" not in err
    lines = err.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith("error: "))
    assert re.fullmatch(r"error: bufv_2 at tt_025C_1v80: ngspice: 'Error: unknown subckt: .*nokit_fd_pr__nfet_01v8.*'",
                        lines[first])
    assert lines[first + 1].endswith("never ran")
    assert not (tmp_path / "out" / "lib").exists()


# stopped run

# stands in for ngspice: notes its process and waits, as a long session does
NGSPICE = """\
#!/bin/bash
echo $$ >> "$NGSPICE_PIDS"
exec sleep 60
"""


def gone(pid: int) -> bool:
    try:
        return open(f"/proc/{pid}/stat").read().rsplit(")", 1)[1].split()[0] == "Z"
    except FileNotFoundError:
        return True


def test_sigterm_ends_the_sessions_and_writes_nothing(tmp_path, netlists):
    shim = tmp_path / "bin"
    shim.mkdir()
    (shim / "ngspice").write_text(NGSPICE)
    (shim / "ngspice").chmod(0o755)
    pids = tmp_path / "ngspice.pids"
    env = {**os.environ, "PATH": f"{shim}:{os.environ['PATH']}", "NGSPICE_PIDS": str(pids)}
    out = tmp_path / "out"
    process = subprocess.Popen([sys.executable, "-m", "ignis.char", "bufv_2", "--netlists", str(netlists), "--out",
                                str(out), "--models", str(MODELS), "--jobs", "2"],
                               cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    try:
        start = time.monotonic()
        while len(pids.read_text().split()) < 2 if pids.exists() else True:
            assert time.monotonic() - start < 30 and process.poll() is None, process.stderr.read()
            time.sleep(0.1)
        process.send_signal(signal.SIGTERM)
        stdout, stderr = process.communicate(timeout=10)
    finally:
        if process.poll() is None:
            process.kill()

    assert process.returncode == 128 + signal.SIGTERM
    assert stderr == "error: stopped by SIGTERM; no Liberty or Verilog model was written\n"
    assert stdout == ""
    sessions = [int(pid) for pid in pids.read_text().split()]
    start = time.monotonic()
    while not all(gone(pid) for pid in sessions) and time.monotonic() - start < 5:
        time.sleep(0.1)
    assert all(gone(pid) for pid in sessions)
    assert sorted(path.name for path in out.iterdir()) == ["run"]


# progress

@pytest.mark.parametrize("jobs", [1, 2])
def test_one_progress_line_per_session(tmp_path, capsys, jobs):
    entries = [cell(name) for name in ("tap_1", "ccs_4", "bufv_2")]
    paths = {entry.name: ROOT / "cells" / entry.name / f"{entry.name}.spice" for entry in entries}
    outcome = run.characterise(entries, CORNERS, paths, MODELS, tmp_path, jobs)

    pattern = re.compile(r"\[char\] w(\d) (\S+): ([\w, ]+), (\d+) vectors, \d+\.\d s")
    lines = capsys.readouterr().err.splitlines()
    found = [pattern.fullmatch(line) for line in lines]
    assert all(found) and len(found) == len(outcome.sessions) == jobs * len(CORNERS)
    seen = {(name, match.group(2)) for match in found for name in match.group(3).split(", ")}
    assert seen == {(entry.name, corner.name) for entry in entries for corner in CORNERS}
    for match in found:
        count = sum(len(run.vectors(cell(name))) for name in match.group(3).split(", "))
        assert int(match.group(4)) == count


def test_summary_lines_on_stdout(tmp_path, root, netlists, capsys):
    """Guards the two summary lines that af01a13 printed already, so it passes there too."""
    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"characterised bufv_2 at tt_025C_1v80, ss_100C_1v60: \d+ simulations in 2 sessions "
                        r"of 1 workers", lines[0])
    assert re.fullmatch(r"\[bench\] \d+\.\d\d simulations per CPU-second, \d+\.\d CPU-s, \d+\.\d s wall", lines[1])


def test_liberty_header_names_the_models_given(tmp_path, root, netlists, capsys):
    assert char.main(arguments(tmp_path, netlists, "bufv_2")) == 0
    for corner in CORNERS:
        first = (tmp_path / "out" / "lib" / f"ignis__{corner.name}.lib").read_text().split("\n", 1)[0]
        assert (f"from the netlists in {netlists} and section {corner.process} of tests/cases/char/models.lib; "
                "ngspice mode hsa (set ngbehavior=hsa), gmin 1e-15 */") in first
