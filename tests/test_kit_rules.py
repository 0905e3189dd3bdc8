"""Two front-end rules of the kit that the sign-off's deck leaves out.

The sign-off runs the kit's sky130A_mr deck, which holds neither poly.7 (diffusion past a gate, 0.25 um) nor
lvtn.4b (lvtn enclosure of a gate, 0.18 um). The kit's full deck, sky130A.lydrc, holds both in a front-end
section that it leaves off; each test runs a copy with that section on, written outside the repository.
"""

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import gdstk
import pytest

from ignis.cells import DRAWN, drawn
from ignis.layout import fit

TPL = fit.load()
RULES = ("poly.7", "lvtn.4b")


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    if not kit.is_file():
        pytest.fail(f"no DRC deck at {kit}")
    text, count = re.subn(r"^FEOL\s*=\s*false\b", "FEOL = true", kit.read_text(), flags=re.MULTILINE)
    if count != 1:
        pytest.fail(f"{kit}: {count} FEOL switches, where one was expected")
    path = tmp_path_factory.mktemp("deck") / "sky130A_feol.lydrc"
    path.write_text(text)
    return path


def markers(deck, gds, report):
    """Marker values of each of RULES; a deck that does not finish or a report without a rule fails."""
    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        pytest.fail(f"the deck stopped (exit {result.returncode}): {result.stderr[-1000:]}")
    root = ElementTree.parse(report).getroot()
    found = {rule: [] for rule in RULES if root.find(f"./categories/category[name='{rule}']") is not None}
    missing = [rule for rule in RULES if rule not in found]
    if missing:
        pytest.fail(f"{report}: no category {', '.join(missing)}")
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule in found:
            found[rule].append(item.findtext("values/value"))
    return found


@pytest.mark.parametrize("name", DRAWN)
def test_drawn_cell_keeps_the_two_rules(name, deck, tmp_path):
    gds = drawn(name).generator.draw(TPL).write(tmp_path / f"{name}.gds")
    assert markers(deck, gds, tmp_path / "drc.xml") == {rule: [] for rule in RULES}


def test_cases_just_past_each_limit_are_marked(deck, tmp_path):
    # two nfets, each with one side just short of its limit and the other side on it: the first with
    # 0.245 um of diffusion left of its gate, the second with its lvtn 0.175 um left of its gate
    cell = gdstk.Cell("limits")
    for x, vt in ((0.0, False), (5.0, True)):
        cell.add(gdstk.rectangle((x, 0), (x + (0.65 if vt else 0.645), 0.42), layer=65, datatype=20))
        gate = x + (0.25 if vt else 0.245)
        cell.add(gdstk.rectangle((gate, -0.13), (gate + 0.15, 0.55), layer=66, datatype=20))
        cell.add(gdstk.rectangle((x - 0.125, -0.125), (x + 0.775, 0.545), layer=93, datatype=44))
        if vt:
            cell.add(gdstk.rectangle((gate - 0.175, -0.18), (gate + 0.33, 0.6), layer=125, datatype=44))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    gds = tmp_path / "limits.gds"
    library.write_gds(gds)
    found = markers(deck, gds, tmp_path / "drc.xml")
    assert len(found["poly.7"]) == 1 and "0.245" in found["poly.7"][0]
    assert len(found["lvtn.4b"]) == 1 and "5.075" in found["lvtn.4b"][0]


def test_report_without_a_rule_fails(tmp_path):
    fake = tmp_path / "deck.lydrc"
    fake.write_text('<?xml version="1.0" encoding="utf-8"?>\n<klayout-macro><interpreter>dsl</interpreter>'
                    '<dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name><text>source($input)\n'
                    'report("stand-in", $report)\npolygons(66, 20).width(0.15).output("poly.1a", "width")\n'
                    '</text></klayout-macro>\n')
    gds = drawn("tap_1").generator.draw(TPL).write(tmp_path / "tap_1.gds")
    with pytest.raises(pytest.fail.Exception, match="no category poly.7, lvtn.4b"):
        markers(fake, gds, tmp_path / "drc.xml")


def test_deck_that_stops_fails(tmp_path):
    fake = tmp_path / "deck.lydrc"
    fake.write_text("<klayout-macro>")
    gds = drawn("tap_1").generator.draw(TPL).write(tmp_path / "tap_1.gds")
    with pytest.raises(pytest.fail.Exception, match="the deck stopped"):
        markers(fake, gds, tmp_path / "drc.xml")
