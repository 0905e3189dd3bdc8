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
