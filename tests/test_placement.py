import itertools
import re
import subprocess

import pytest

from ignis import ROOT, spec, template
from ignis.cells import LIBRARY
from ignis.checks import placement

CASES = ROOT / "tests" / "cases" / "placement"
FIGURES = ("rows_without_ccs", "ccs_reach_um", "tap_reach_um")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    design = placement.parse(path.read_text(), path.name)
    return placement.measure(design, template.load()).figures


def run(capsys, *paths):
    status = placement.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out, err


def figure_values(out):
    return {m.group(1): float(m.group(2)) for line in out.splitlines() if (m := FIGURE.match(line))}


def reversed_text(text):
    """The same design with its ROW lines and its components listed in the opposite order."""
    lines = text.splitlines(keepends=True)
    places = [index for index, line in enumerate(lines) if line.startswith("ROW ")]
    for index, line in zip(places, [lines[index] for index in reversed(places)]):
        lines[index] = line
    text = "".join(lines)

    start = text.index(";\n", text.index("\nCOMPONENTS")) + 2
    end = text.index("END COMPONENTS")
    components = re.findall(r"- .*? ;\n", text[start:end], re.DOTALL)
    return text[:start] + "".join(reversed(components)) + text[end:]


# limits of the specification

@pytest.mark.parametrize("limit, case, figure, value, holds", [
    ("rows_without_ccs", "row_without_ccs.def", "rows_without_ccs", 1, False),
    ("rows_without_ccs", "inside.def", "rows_without_ccs", 0, True),
    ("ccs_reach", "ccs_past.def", "ccs_reach_um", 30.24, False),
    ("ccs_reach", "inside.def", "ccs_reach_um", 30.0, True),
    ("tap_reach", "tap_past.def", "tap_reach_um", 14.16, False),
    ("tap_reach", "inside.def", "tap_reach_um", 13.92, True),
])
def test_limits(limit, case, figure, value, holds):
    measured = getattr(figures(CASES / case), figure)
    assert measured == pytest.approx(value)
    assert spec.load().row(limit).holds(measured) is holds


def test_output_lines(capsys):
    status, out, err = run(capsys, CASES / "inside.def")
    assert status == 0 and err == ""
    lines = out.splitlines()
    assert lines[-3:] == ["rows_without_ccs = 0", "ccs_reach_um = 30.000", "tap_reach_um = 13.920"]
    assert all(" = " not in line for line in lines[:-3])
    assert f"{CASES / 'inside.def'} ROW_2: empty" in lines
    assert any(line.startswith(f"{CASES / 'inside.def'} ROW_3: empty,") for line in lines)


# order of rows, cells and files

def test_order_in_file(tmp_path):
    text = (CASES / "inside.def").read_text()
    flipped = tmp_path / "inside.def"
    flipped.write_text(reversed_text(text))
    assert flipped.read_text() != text
    assert figures(flipped) == figures(CASES / "inside.def")
    assert figures(flipped) == placement.Figures(0, 30.0, 13.92)


def test_order_of_outlines():
    outlines = [(0, 2880), (62880, 65760), (30000, 30480)]
    for order in itertools.permutations(outlines):
        assert placement.reach(0, 65760, order) == 16200


@pytest.mark.parametrize("first, second, expected", [
    ("tap_past.def", "end_gap.def", (1, 33.12, 14.16)),
    ("row_without_ccs.def", "end_gap.def", (2, 33.12, 13.92)),
])
def test_worst_over_files(capsys, first, second, expected):
    for paths in [(first, second), (second, first)]:
        status, out, _ = run(capsys, *(CASES / path for path in paths))
        assert status == 0
        assert figure_values(out) == dict(zip(FIGURES, expected))


# farthest point of a row

def test_one_ccs_in_a_60um_row():
    # ccs_4 is 6 sites (2.88 um) wide and placed at x = 24 um in the 60 um ROW_0:
    # left end 24 - 0 = 24 um, right end 60 - (24 + 2.88) = 33.12 um, so the reach is 33.12 um
    design = placement.parse((CASES / "end_gap.def").read_text(), "end_gap.def")
    rows = placement.measure(design, template.load()).rows
    assert rows[0].ccs_um == pytest.approx(33.12)
    assert rows[1].ccs_um is None


@pytest.mark.parametrize("outlines, expected", [
    ([(10, 12), (40, 42)], 18),
    ([(20, 22), (50, 52)], 20),
    ([(5, 7), (50, 55)], 21.5),
    ([(5, 7), (20, 22), (58, 60)], 18),
    ([(0, 60)], 0),
    ([(25, 30)], 30),
])
def test_end_and_middle_gaps(outlines, expected):
    assert placement.reach(0, 60, outlines) == expected
    assert placement.reach(0, 60, reversed(outlines)) == expected


@pytest.mark.parametrize("status", ["PLACED", "FIXED", "FIRM"])
def test_placement_statuses(status):
    text = (CASES / "inside.def").read_text().replace("- c3 ccs_4 + PLACED", f"- c3 ccs_4 + {status}")
    design = placement.parse(text, "inside.def")
    assert placement.measure(design, template.load()).figures == placement.Figures(0, 30.0, 13.92)


def test_empty_rows_are_not_counted():
    design = placement.parse((CASES / "inside.def").read_text(), "inside.def")
    rows = {row.name: row for row in placement.measure(design, template.load()).rows}
    assert rows["ROW_2"] == placement.RowReach("ROW_2", 0, False, None, None)
    assert not rows["ROW_3"].logic and rows["ROW_3"].ccs_um is None
    assert rows["ROW_3"].tap_um == pytest.approx(13.92)


# designs that cannot be measured

GARBLED = {
    "no units": ("UNITS DISTANCE MICRONS 1000 ;\n", "", "no UNITS"),
    "no rows": (re.compile(r"^ROW .*\n", re.MULTILINE), "", "no ROW"),
    "short placement": ("( 4800 0 ) N ;", "( 4800 ) N ;", "placement of u0 does not read"),
    "no placement": ("- t1 tap_1 + PLACED ( 31200 0 ) N ;", "- t1 tap_1 ;", "t1 has no placement"),
    "unplaced": ("+ PLACED ( 4800 0 ) N ;", "+ UNPLACED ;", "u0 is UNPLACED"),
    "rotated cell": ("( 4800 0 ) N ;", "( 4800 0 ) R90 ;", "u0 is placed R90"),
    "east cell": ("( 4800 0 ) N ;", "( 4800 0 ) E ;", "u0 is placed E"),
    "unknown master": ("- u1 bufv_2", "- u1 inv_1", "u1 is inv_1, not a cell of the library"),
    "between rows": ("( 31200 0 )", "( 31200 1000 )", "t1 at ( 31200 1000 ) is on no row"),
    "past row end": ("( 59520 0 )", "( 65760 0 )", "t2 at ( 65760 0 ) is on no row"),
    "overlapping row": ("ROW ROW_2 ignis_unit 0 6660", "ROW ROW_2 ignis_unit 0 2000", "overlaps row ROW_2"),
    "tall row": ("DO 137 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 137 BY 2 STEP 480 3330 ;\nROW ROW_1", "is BY 2"),
    "rotated row": ("0 3330 FS DO", "0 3330 W DO", "row ROW_1 is W"),
    "count": ("COMPONENTS 16 ;", "COMPONENTS 17 ;", "COMPONENTS 17 is declared but 16 are listed"),
    "no end": ("END COMPONENTS\n", "", "'END DESIGN' in COMPONENTS"),
    "no tap": (re.compile(r"tap_1(?= \+ PLACED \( \d+ 3330 \))"), "fill_1", "no tap_1 in ROW_1,"),
    "no ccs": ("ccs_4", "bufv_2", "none of the 2 non-empty rows holds a ccs_4"),
    "only taps": (re.compile(r"ccs_4|bufv_2"), "fill_1", "only taps and fillers"),
    "no components": (re.compile(r"COMPONENTS 16 ;.*END COMPONENTS\n", re.DOTALL), "", "no cell is placed"),
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_design(tmp_path, capsys, kind):
    old, new, reason = GARBLED[kind]
    text = (CASES / "inside.def").read_text()
    changed = old.sub(new, text) if isinstance(old, re.Pattern) else text.replace(old, new)
    assert changed != text
    path = tmp_path / "garbled.def"
    path.write_text(changed)

    status, out, err = run(capsys, path)
    assert status == 2
    assert " = " not in out
    assert err.startswith(str(path)) and reason in err


def test_missing_design(tmp_path, capsys):
    status, out, err = run(capsys, CASES / "inside.def", tmp_path / "absent.def")
    assert status == 2 and out == ""
    assert "absent.def: no such file" in err


# OpenROAD databases

def tech_lef(tpl):
    site = tpl["site.name"]
    lines = ["VERSION 5.8 ;", "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS",
             f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {tpl.width} BY {tpl.height} ;", f"END {site}"]
    for entry in LIBRARY:
        lines += [f"MACRO {entry.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                  f"  SIZE {entry.sites * tpl.width:.3f} BY {tpl.height} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;",
                  f"END {entry.name}"]
    return "\n".join(lines + ["END LIBRARY", ""])


def test_odb_reads_as_its_def(tmp_path, capsys):
    lef = tmp_path / "tech.lef"
    lef.write_text(tech_lef(template.load()))
    odb = tmp_path / "inside.odb"
    script = tmp_path / "write.tcl"
    script.write_text(f"read_lef {lef}\nread_def {CASES / 'inside.def'}\nwrite_db {odb}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   check=True, capture_output=True)

    _, from_def, _ = run(capsys, CASES / "inside.def")
    status, from_odb, err = run(capsys, odb)
    assert status == 0, err
    assert from_odb.replace(str(odb), "design") == from_def.replace(str(CASES / "inside.def"), "design")


def test_odb_failures(tmp_path, capsys, monkeypatch):
    odb = tmp_path / "garbled.odb"
    odb.write_text("not a database\n")
    status, out, err = run(capsys, odb)
    assert status == 2 and out == ""
    assert "garbled.odb: ODB to DEF conversion failed" in err

    monkeypatch.setattr(placement, "OPENROAD", "openroad-absent")
    status, out, err = run(capsys, odb)
    assert status == 2 and out == ""
    assert "openroad-absent is not on PATH" in err



# the block as make block placed it

def test_block_row_by_hand(capsys):
    # ROW_9 runs from 4.80 to 75.36 um, with ccs_r9_0 at 24.00 and ccs_r9_1 at 56.16 um, each 2.88 um wide:
    # left end 24.00 - 4.80 = 19.20 um, middle (56.16 - 26.88) / 2 = 14.64 um, right end 75.36 - 59.04 = 16.32 um
    status, out, _ = run(capsys, CASES / "block_row9.def")
    assert status == 0
    assert figure_values(out)["ccs_reach_um"] == pytest.approx(19.20)


# switch netlist

FOOTER = """.subckt ccs_4 SC VPWR VGND GND
X0 GND__label0xt3 SC__label3xt1 VGND__label2xt3 GND sky130_fd_pr__nfet_01v8 ad=0.15 w=1.08 l=0.18
X1 VGND SC GND GND sky130_fd_pr__nfet_01v8
+ w=1.08 l=0.18 m=2
Rw0 VGND VGND__label2xt3 81.9
C0 SC GND 1.2f
.ends ccs_4
"""


def test_switch_width():
    assert placement.switch_width(FOOTER, "ccs_4", "footer") == pytest.approx(3 * 1.08)


def test_switch_width_of_the_schematic():
    # five fingers of 1.08 um in cells/ccs_4/ccs_4.spice
    text = (ROOT / "cells" / "ccs_4" / "ccs_4.spice").read_text()
    assert placement.switch_width(text, "ccs_4", "ccs_4.spice") == pytest.approx(5.40)


@pytest.mark.parametrize("old, new, reason", [
    ("sky130_fd_pr__nfet_01v8 ad", "sky130_fd_pr__pfet_01v8 ad", "X0 of ccs_4 is no footer device"),
    ("SC__label3xt1", "VPWR", "X0 of ccs_4 is no footer device"),
    ("VGND__label2xt3 GND", "GND GND", "X0 of ccs_4 is no footer device"),
    ("w=1.08 l=0.18 m=2", "l=0.18", "does not read as"),
    ("m=2", "m=two", "X1 of ccs_4 has a width that is not a number"),
    (".subckt ccs_4", ".subckt bufv_2", "no subcircuit ccs_4"),
])
def test_switch_netlist_garbled(old, new, reason):
    with pytest.raises(placement.PlacementError, match=reason):
        placement.switch_width(FOOTER.replace(old, new), "ccs_4", "footer")


def test_switch_netlist_without_devices():
    text = ".subckt ccs_4 SC VPWR VGND GND\nRw0 VGND GND 1\n.ends ccs_4\n"
    with pytest.raises(placement.PlacementError, match="holds no footer device"):
        placement.switch_width(text, "ccs_4", "footer")


def test_switch_netlist_on_the_command_line(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOOTER)
    status, out, _ = run(capsys, CASES / "block_row9.def", "--switch-netlist", netlist)
    assert status == 0
    assert "2 ccs_4 of 6.48 um switch width" in out

    status, out, err = run(capsys, CASES / "block_row9.def", "--switch-netlist", tmp_path / "absent.spice")
    assert status == 2 and out == ""
    assert "absent.spice: no such file" in err
