import pytest

from conftest import listed_misses


def test_pytest_rows_are_read_with_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("ignis:spec:retention   not built\n"
                    "pytest:tests/test_a.py::test_b   misses by 0.6 ps\n")
    assert listed_misses(path) == {"tests/test_a.py::test_b": "misses by 0.6 ps"}


def test_a_row_without_its_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("pytest:tests/test_a.py::test_b\n")
    with pytest.raises(ValueError, match="line 1: pytest:tests/test_a.py::test_b has no reason"):
        listed_misses(path)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "pending")
