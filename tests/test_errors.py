import importlib.util
import re
import subprocess
import sys
import tomllib

import pytest

import ignis.cells.cpff_1

from ignis import ROOT, template
from ignis.cells.__main__ import main
from ignis.layout import rules
from ignis.layout.rules import RULES

TEMPLATE = template.TEMPLATE_PATH.read_text()
RULES_TEXT = rules.PATH.read_text()

# a comment saved in Latin-1, where the micro sign is the single byte 0xb5
LATIN_1 = "# lengths in \u00b5m\n"


@pytest.fixture(autouse=True)
def kit_rules():
    # main() points the shared rules at --rules, which would leak into later tests
    yield
    RULES.use(rules.PATH)


def refused(capsys, tmp_path, *args):
    out = tmp_path / "out"
    code = main([*args, "--out", str(out)])
    err = capsys.readouterr().err
    assert code == 2
    assert err.startswith("error: ") and err.count("\n") == 1, err
    assert not out.exists()
    return err


def write(tmp_path, name, content):
    path = tmp_path / name
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    return path


# folders

@pytest.mark.parametrize("option, says", [("--template", "template"), ("--rules", "drawing rules file")])
def test_folder_is_refused(capsys, tmp_path, option, says):
    folder = tmp_path / "inputs.toml"
    folder.mkdir()
    err = refused(capsys, tmp_path, option, str(folder))
    assert f"{folder}: {says} cannot be read (Is a directory)" in err


@pytest.mark.parametrize("option", ["--template", "--rules"])
def test_folder_through_python_m(tmp_path, option):
    folder = tmp_path / "inputs.toml"
    folder.mkdir()
    out = tmp_path / "out"
    result = subprocess.run(
        [sys.executable, "-m", "ignis.cells", option, str(folder), "--out", str(out)],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and str(folder) in result.stderr, result.stderr
    assert not out.exists()


# template files

CCS_L = tomllib.loads(TEMPLATE)["ccs"]["l"]
CUT_AT_LINE = TEMPLATE[: TEMPLATE.index("[well]")]
CUT_IN_VALUE = TEMPLATE[: TEMPLATE.index("top = 0.65") + len("top = 0.")]
CUT_LINE = CUT_IN_VALUE.count("\n") + 1


@pytest.mark.parametrize(
    "content, says",
    [
        ("", "site.name: missing"),
        (TEMPLATE[: len(TEMPLATE) // 2], ": missing"),
        (CUT_AT_LINE, "well.nwell_bottom: missing"),
        (CUT_IN_VALUE, f"line {CUT_LINE},"),
        (b"\x00\x01 [[site] width == 0.48\n", "Invalid statement"),
        (LATIN_1.encode("latin-1") + TEMPLATE.encode(), "template is not UTF-8 text"),
    ],
    ids=["empty", "half", "cut_at_line", "cut_in_value", "not_toml", "not_utf8"],
)
def test_bad_template_is_named(capsys, tmp_path, content, says):
    path = write(tmp_path, "ignis_unit.toml", content)
    err = refused(capsys, tmp_path, "--template", str(path))
    assert err.startswith(f"error: {path}: ") and says in err, err


@pytest.mark.parametrize(
    "old, new, says",
    [
        ('rows = ["N", "FS"]', 'rows = ["N", "FX"]', "site.rows: 'FX'"),
        (f"l = {CCS_L}", "l = 0.10", "ccs.l: 0.1 um is under the poly width"),
        ("top = 0.65", "top = nan", "vgnd.top: expected a number, got nan"),
        ("width = 0.48", "width = inf", "site.width: expected a number, got inf"),
    ],
)
def test_template_check_names_the_file(capsys, tmp_path, old, new, says):
    assert old in TEMPLATE
    path = write(tmp_path, "ignis_unit.toml", TEMPLATE.replace(old, new, 1))
    err = refused(capsys, tmp_path, "--template", str(path))
    assert err.startswith(f"error: {path}: {says}"), err


# rules files

@pytest.mark.parametrize(
    "content, says",
    [
        (b"\x00\x01 grid == 0.005\n", "Invalid statement"),
        (LATIN_1.encode("latin-1") + RULES_TEXT.encode(), "drawing rules file is not UTF-8 text"),
        (RULES_TEXT.replace("poly_width = 0.15", "poly_width = 150"), "poly_width: 150 is not a value in um"),
    ],
    ids=["not_toml", "not_utf8", "nm"],
)
def test_bad_rules_are_named(capsys, tmp_path, content, says):
    path = write(tmp_path, "rules.toml", content)
    err = refused(capsys, tmp_path, "--rules", str(path))
    assert err.startswith(f"error: {path}: ") and says in err, err


# generator values

def narrowed(tmp_path, monkeypatch, width: str, column: str = "mn11"):
    """A copy of the cpff_1 generator with the pfet of a latch column drawn width um wide, in place of the
    generator."""
    text = open(ignis.cells.cpff_1.__file__).read()
    pattern = rf'"{column}": \(0\.42, [0-9.]+\)'
    assert re.search(pattern, text)
    copy = tmp_path / "cpff_1.py"
    copy.write_text(re.sub(pattern, f'"{column}": (0.42, {width})', text))
    spec = importlib.util.spec_from_file_location("ignis.cells.cpff_1", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setitem(sys.modules, "ignis.cells.cpff_1", module)
    return copy


# the contact between mn11 and mn12 takes the narrower of the two, on either side
@pytest.mark.parametrize("width, column", [("0.21", "mn11"), ("0.285", "mn11"), ("0.21", "mn12")])
def test_device_too_narrow_for_a_contact_is_named(capsys, tmp_path, monkeypatch, width, column):
    # 0.21 um once stopped on an IndexError
    copy = narrowed(tmp_path, monkeypatch, width, column)
    err = refused(capsys, tmp_path, "cpff_1")
    assert err == (f"error: {copy}: cpff_1: the pfet of {column} is {width} um wide, and a contact beside it "
                   "needs at least 0.29 um\n")


def test_device_just_wide_enough_for_a_contact_is_drawn(capsys, tmp_path, monkeypatch):
    narrowed(tmp_path, monkeypatch, "0.29")
    assert main(["cpff_1", "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "gds" / "cpff_1.gds").exists()
