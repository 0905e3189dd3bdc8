import re

import pytest

from ignis import spec
from ignis.spec import SpecError


def test_locked_rows_are_read():
    limits = spec.load()
    assert [c.name for c in limits.corners] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert limits.gmin == "1e-15"
    assert limits.row("bounce").max == 5
    assert limits.row("leakage_ratio").min == 50


def test_row_bounds():
    row = spec.Row(name="r", figure="f", unit="", min=50, max=60)
    assert row.holds(50) and row.holds(60)
    assert not row.holds(49.999) and not row.holds(60.001)


def test_unknown_row_and_corner():
    limits = spec.load()
    with pytest.raises(SpecError, match="no row 'nokit'"):
        limits.row("nokit")
    with pytest.raises(SpecError, match="no corner 'ff'"):
        limits.corner("ff")


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(SpecError, match="bad.toml"):
        spec.load(path)


def test_file_without_gmin(tmp_path):
    text = spec.SPEC_PATH.read_text().replace('options = "gmin=1e-15"', 'options = "reltol=1e-4"')
    path = tmp_path / "nogmin.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="no gmin"):
        spec.load(path)


def test_corner_missing_a_field(tmp_path):
    text = spec.SPEC_PATH.read_text().replace("temp = 25\n", "")
    path = tmp_path / "notemp.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match="temp"):
        spec.load(path)


def write(tmp_path, content):
    path = tmp_path / "limits.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    return path


def test_unreadable_file(tmp_path):
    path = write(tmp_path, "# \u00b5A\n".encode("latin-1") + spec.SPEC_PATH.read_bytes())
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: specification is not UTF-8 text$"):
        spec.load(path)
    folder = tmp_path / "folder.toml"
    folder.mkdir()
    with pytest.raises(SpecError, match=rf"^{re.escape(str(folder))}: specification cannot be read"):
        spec.load(folder)


TEXT = spec.SPEC_PATH.read_text()
FIRST_ROW = TEXT[TEXT.index("[[spec]]"):TEXT.index("[[spec]]", TEXT.index("[[spec]]") + 1)]


@pytest.mark.parametrize(
    "old, new, says",
    [
        ('options = "gmin=1e-15"', "options = 15", "spice: options: expected a string, got 15"),
        ('[spice]\noptions = "gmin=1e-15"', 'spice = "gmin=1e-15"', "spice: expected a table"),
        ('kit = "sky130"', "kit = 130", "kit: expected a string"),
        ("vdd = 1.80", 'vdd = "high"', "corner 1: vdd: expected a number"),
        ("temp = 100", "temp = nan", "corner 2: temp: expected a number"),
        ("min = 50", 'min = "fifty"', "spec 'retention_depth': min: expected a number"),
        ("max = 5\n", "max = true\n", "spec 'bounce': max: expected a number"),
        ("stretch = true", 'stretch = "yes"', "spec 'leakage_ratio_goal': stretch: expected true or false"),
        (TEXT, TEXT + "\n" + FIRST_ROW, "spec 'retention': given twice"),
    ],
)
def test_malformed_entry_is_named(tmp_path, old, new, says):
    assert old in TEXT
    path = write(tmp_path, TEXT.replace(old, new, 1))
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: {says}"):
        spec.load(path)


def test_entry_that_is_not_a_table(tmp_path):
    text = 'kit = "sky130"\ncorner = [1]\nspec = []\n[spice]\noptions = "gmin=1e-15"\n'
    path = write(tmp_path, text)
    with pytest.raises(SpecError, match=rf"^{re.escape(str(path))}: corner 1: expected a table, got 1$"):
        spec.load(path)
