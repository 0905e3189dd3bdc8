import re
import shutil

import pytest

from ignis import ROOT, spec
from ignis.cells import LIBRARY, cell
from ignis.char import __main__ as char
from ignis.char import plan, run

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
