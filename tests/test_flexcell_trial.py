import xml.etree.ElementTree as ElementTree

import pytest

from ignis.cells.flexcell_trial import count_markers

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <items>
  <item><category>'licon.2'</category><cell>buf_x2</cell></item>
  <item><category>'li.3'</category><cell>buf_x2</cell></item>
  <item><category>'licon.2'</category><cell>buf_x2</cell></item>
 </items>
</report-database>
"""


def test_markers_by_rule(tmp_path):
    path = tmp_path / "drc.xml"
    path.write_text(REPORT)
    assert count_markers(path) == {"licon.2": 2, "li.3": 1}


def test_clean_report(tmp_path):
    path = tmp_path / "drc.xml"
    path.write_text("<report-database><items/></report-database>")
    assert count_markers(path) == {}


def test_missing_report(tmp_path):
    with pytest.raises(FileNotFoundError):
        count_markers(tmp_path / "absent.xml")


def test_garbled_report(tmp_path):
    path = tmp_path / "drc.xml"
    path.write_text(REPORT[:120])
    with pytest.raises(ElementTree.ParseError):
        count_markers(path)


def test_other_xml_is_refused(tmp_path):
    path = tmp_path / "drc.xml"
    path.write_text("<html><item><category>x</category></item></html>")
    with pytest.raises(ValueError, match="not a KLayout report"):
        count_markers(path)


def test_marker_without_rule(tmp_path):
    path = tmp_path / "drc.xml"
    path.write_text("<report-database><items><item><cell>c</cell></item></items></report-database>")
    with pytest.raises(ValueError, match="without a rule"):
        count_markers(path)
