from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "pytest:"


def listed_misses(path: Path = PENDING) -> dict[str, str]:
    """Tests that signoff/pending lists as known misses, by node id, with their reasons."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}, line {number}: {key} has no reason")
        misses[key[len(PREFIX):]] = reason.strip()
    return misses


# a listed test still runs; its failure is reported as the listed miss, and a pass fails the run, because
# its row must then leave the list
def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    found = {item.nodeid for item in items}
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
    # a row naming no collected test is stale, unless the run selected only some files
    if not config.args or config.args == ["tests"]:
        stale = sorted(set(misses) - found)
        if stale:
            raise pytest.UsageError(f"{PENDING} lists tests that do not exist: {', '.join(stale)}")
