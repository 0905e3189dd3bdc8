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
SITES = {entry.name: entry.sites for entry in LIBRARY}
DEVICE = template.load()["devices.ccs"]

# a comment saved in Latin-1, where the micro sign is the single byte 0xb5
LATIN_1 = "* lengths in \u00b5m\n".encode("latin-1")

ROW_LINE = re.compile(r"^ROW (\S+) \S+ (\d+) (\d+) (\S+) DO (\d+) BY 1 STEP (\d+) 0 ;$", re.MULTILINE)
PLACE = re.compile(r"^\s*- \S+ (\S+)[^;]*?\( (\d+) (\d+) \)", re.MULTILINE)


def figures(path):
    design = placement.parse(path.read_text(), path.name)
    return placement.measure(design, template.load()).figures


def measured(text, label="design"):
    return placement.measure(placement.parse(text, label), template.load())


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


def filled(text):
    """The design with a fill_1 on every free site of each row that holds a cell, as insert.tcl leaves a block."""
    site = round(template.load().width * int(re.search(r"MICRONS (\d+) ;", text).group(1)))
    start, end = text.index("\nCOMPONENTS"), text.index("END COMPONENTS")
    taken = {}
    for master, x, y in PLACE.findall(text[start:end]):
        taken.setdefault(int(y), []).append((int(x), int(x) + SITES[master] * site))

    fills = []
    for name, x0, y, orientation, count, step in ROW_LINE.findall(text):
        spans = taken.get(int(y))
        if not spans:
            continue
        for k in range(int(count)):
            x = int(x0) + k * int(step)
            if not any(left <= x < right for left, right in spans):
                fills.append(f"- fill_{name}_{k} fill_1 + PLACED ( {x} {y} ) {orientation} ;\n")

    declared = int(re.search(r"^COMPONENTS (\d+) ;", text, re.MULTILINE).group(1))
    text = re.sub(r"^COMPONENTS \d+ ;", f"COMPONENTS {declared + len(fills)} ;", text, flags=re.MULTILINE)
    return text.replace("END COMPONENTS", "".join(fills) + "END COMPONENTS")


def filled_case(tmp_path, name):
    path = tmp_path / name
    path.write_text(filled((CASES / name).read_text()))
    return path


def layout(*rows, units=1000):
    """DEF of rows given as (sites, cells, empty): cells are (master, first site) pairs, and a fill_1 takes
    every other site but the empty ones. Rows alternate N and FS from y = 0."""
    tpl = template.load()
    site, height = round(tpl.width * units), round(tpl.height * units)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN runs ;",
             f"UNITS DISTANCE MICRONS {units} ;"]
    components = []
    for index, (sites, cells, empty) in enumerate(rows):
        orientation, y = ("N", "FS")[index % 2], index * height
        lines.append(f"ROW ROW_{index} {tpl['site.name']} 0 {y} {orientation} DO {sites} BY 1 STEP {site} 0 ;")
        taken = set(empty)
        for number, (master, first) in enumerate(cells):
            components.append(f"- c{index}_{number} {master} + PLACED ( {first * site} {y} ) {orientation} ;")
            taken.update(range(first, first + SITES[master]))
        components += [f"- f{index}_{k} fill_1 + PLACED ( {k * site} {y} ) {orientation} ;"
                       for k in range(sites) if k not in taken]
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def mirrored(row):
    sites, cells, empty = row
    return sites, [(master, sites - first - SITES[master]) for master, first in cells], {sites - 1 - k for k in empty}


# 137 sites with site 69 empty: the left run reaches 30.24 um past its ccs_4 and the right run 29.28 um
# before its own, while across the cut the two ccs_4 are 60 um apart (30.00 um)
CCS_RUNS = (137, [("ccs_4", 0), ("tap_1", 6), ("tap_1", 40), ("tap_1", 90), ("tap_1", 120), ("ccs_4", 131)], {69})

# 62 sites with site 31 empty: the left run ends 14.40 um past its only tap_1, the right run 13.92 um past its own
TAP_RUNS = (62, [("tap_1", 0), ("ccs_4", 1), ("tap_1", 32), ("ccs_4", 33)], {31})


# limits of the specification

@pytest.mark.parametrize("limit, case, figure, value, holds", [
    ("rows_without_ccs", "row_without_ccs.def", "rows_without_ccs", 1, False),
    ("rows_without_ccs", "inside.def", "rows_without_ccs", 0, True),
    ("ccs_reach", "ccs_past.def", "ccs_reach_um", 30.24, False),
    ("ccs_reach", "inside.def", "ccs_reach_um", 30.0, True),
    ("tap_reach", "tap_past.def", "tap_reach_um", 14.16, False),
    ("tap_reach", "inside.def", "tap_reach_um", 13.92, True),
])
def test_limits(tmp_path, limit, case, figure, value, holds):
    measured_value = getattr(figures(filled_case(tmp_path, case)), figure)
    assert measured_value == pytest.approx(value)
    assert spec.load().row(limit).holds(measured_value) is holds


@pytest.mark.parametrize("limit, row, figure, value", [
    ("ccs_reach", CCS_RUNS, "ccs_reach_um", 30.24),
    ("tap_reach", TAP_RUNS, "tap_reach_um", 14.40),
])
def test_limits_along_runs(limit, row, figure, value):
    """af01a13 measured across the cut and read 30.00 and 13.92 um."""
    measured_value = getattr(measured(layout(row)).figures, figure)
    assert measured_value == pytest.approx(value)
    assert not spec.load().row(limit).holds(measured_value)


def test_output_lines(tmp_path, capsys):
    path = filled_case(tmp_path, "inside.def")
    status, out, err = run(capsys, path)
    assert status == 0 and err == ""
    lines = out.splitlines()
    assert lines[-3:] == ["rows_without_ccs = 0", "ccs_reach_um = 30.000", "tap_reach_um = 13.920"]
    assert all(" = " not in line for line in lines[:-3])
    assert f"{path} ROW_2: empty" in lines
    assert any(line.startswith(f"{path} ROW_3: empty,") for line in lines)


# a track cut by empty sites

def test_cut_track():
    """The DR-27 row of the design review: ccs_4 and a tap_1, 23 empty sites, then bufv_2 and the rest of the
    30.72 um row. The run of bufv_2 reaches no switch, and filling the gap joins it to ccs_4 again."""
    text = (CASES / "cut_track.def").read_text()
    result = measured(text, "cut_track.def")
    assert result.figures == placement.Figures(1, pytest.approx(0.48), pytest.approx(13.44))
    assert "cut_track.def ROW_0: 32 cells in 2 runs, ccs reach 0.480 um, no ccs_4 from 14.400 to 30.720 um, " \
           "tap reach 13.440 um" in placement.describe(result)

    assert measured(filled(text)).figures == placement.Figures(0, pytest.approx(27.84), pytest.approx(13.44))


def test_rows_without_ccs_counts_rows():
    """A row counts once however many of its runs hold cells but no ccs_4, and a run of taps and fillers
    alone does not count."""
    row = (40, [("ccs_4", 0), ("tap_1", 6), ("tap_1", 11), ("bufv_2", 12), ("tap_1", 18), ("bufv_2", 19),
                ("tap_1", 25)], {10, 17, 24})
    one = measured(layout(row))
    assert one.figures.rows_without_ccs == 1
    assert [(run.start_um, run.end_um) for run in one.rows[0].unswitched] == \
           [pytest.approx((5.28, 8.16)), pytest.approx((8.64, 11.52))]
    assert measured(layout(row, mirrored(row))).figures.rows_without_ccs == 2

    passive = (40, [("ccs_4", 0), ("tap_1", 6), ("tap_1", 25)], {24})
    assert measured(layout(passive)).figures.rows_without_ccs == 0


@pytest.mark.parametrize("row, figure, values, worst", [
    (CCS_RUNS, "ccs_um", [30.24, 29.28], 30.24),
    (TAP_RUNS, "tap_um", [14.40, 13.92], 14.40),
])
def test_worst_run_in_both_orders(row, figure, values, worst):
    for order, expected in [(row, values), (mirrored(row), values[::-1])]:
        result = measured(layout(order))
        assert [getattr(run, figure) for run in result.rows[0].runs] == pytest.approx(expected)
        assert getattr(result.rows[0], figure) == pytest.approx(worst)


@pytest.mark.parametrize("cells", [
    [("tap_1", 0), ("ccs_4", 1), ("bufv_2", 13)],
    [("tap_1", 0), ("ccs_4", 1)],
])
def test_untapped_run(cells):
    """A run with no tap_1, of logic or of fill_1 alone, has an nwell of its own with no tap on it; af01a13
    measured the row's tap across the gap."""
    row = (30, cells, {12})
    for order, where in [(row, "6.240 to 14.400 um"), (mirrored(row), "0.000 to 8.160 um")]:
        with pytest.raises(placement.PlacementError,
                           match=f"no tap_1 in ROW_0 from {where}, so the nwell there is tied to no tap"):
            measured(layout(order))


@pytest.mark.parametrize("case, runs", [
    ("inside.def", "ROW_0 from 4.800 to 7.200 um, ROW_0 from 62.880 to 65.760 um, ROW_1 from 33.120 to 36.000 um"),
    ("end_gap.def", "ROW_0 from 24.000 to 26.880 um, ROW_1 from 9.600 to 12.000 um"),
])
def test_unfilled_cases(capsys, case, runs):
    """The gaps of these cases leave runs without a tap, so as drawn they are refused; the limit tests above
    read them with every gap filled."""
    status, out, err = run(capsys, CASES / case)
    assert status == 2 and out == ""
    assert err == f"{CASES / case}: no tap_1 in {runs}, so the nwell there is tied to no tap\n"


# order of rows, cells and files

def test_order_in_file(tmp_path):
    text = filled((CASES / "inside.def").read_text())
    flipped = tmp_path / "inside.def"
    flipped.write_text(reversed_text(text))
    assert flipped.read_text() != text
    assert figures(flipped) == measured(text).figures
    assert figures(flipped) == placement.Figures(0, 30.0, 13.92)


def test_order_of_outlines():
    outlines = [(0, 2880), (62880, 65760), (30000, 30480)]
    for order in itertools.permutations(outlines):
        assert placement.reach(0, 65760, order) == 16200


@pytest.mark.parametrize("first, second, expected", [
    ("tap_past.def", "end_gap.def", (1, 33.12, 14.16)),
    ("row_without_ccs.def", "end_gap.def", (2, 33.12, 13.92)),
])
def test_worst_over_files(tmp_path, capsys, first, second, expected):
    paths = [filled_case(tmp_path, first), filled_case(tmp_path, second)]
    for order in [paths, paths[::-1]]:
        status, out, _ = run(capsys, *order)
        assert status == 0
        assert figure_values(out) == dict(zip(FIGURES, expected))


# farthest point of a run

def test_one_ccs_in_a_60um_row():
    # ccs_4 is 6 sites (2.88 um) wide and placed at x = 24 um in the 60 um ROW_0:
    # left end 24 - 0 = 24 um, right end 60 - (24 + 2.88) = 33.12 um, so the reach is 33.12 um
    rows = measured(filled((CASES / "end_gap.def").read_text())).rows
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
    text = filled((CASES / "inside.def").read_text()).replace("- c3 ccs_4 + PLACED", f"- c3 ccs_4 + {status}")
    assert measured(text).figures == placement.Figures(0, 30.0, 13.92)


def test_empty_rows_are_not_counted():
    rows = {row.name: row for row in measured(filled((CASES / "inside.def").read_text())).rows}
    assert rows["ROW_2"] == placement.RowReach("ROW_2")
    assert not rows["ROW_3"].logic and rows["ROW_3"].ccs_um is None
    assert rows["ROW_3"].tap_um == pytest.approx(13.92)


def test_units_of_2000():
    """af01a13 already scales by the DEF's UNITS; there this test fails only on the reach along runs."""
    for units in (1000, 2000):
        result = measured(layout(CCS_RUNS, TAP_RUNS, units=units))
        assert result.figures == placement.Figures(0, pytest.approx(30.24), pytest.approx(14.40))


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
    "overlapping cells": ("( 4800 0 ) N ;", "( 2400 0 ) N ;", "u0 overlaps c0 in row ROW_0"),
    "tall row": ("DO 137 BY 1 STEP 480 0 ;\nROW ROW_1", "DO 137 BY 2 STEP 480 3330 ;\nROW ROW_1", "is BY 2"),
    "rotated row": ("0 3330 FS DO", "0 3330 W DO", "row ROW_1 is W"),
    "count": (re.compile(r"COMPONENTS (\d+) ;"), lambda m: f"COMPONENTS {int(m[1]) + 1} ;", "is declared but"),
    "no end": ("END COMPONENTS\n", "", "'END DESIGN' in COMPONENTS"),
    "no end design": ("END DESIGN", "", "no END DESIGN"),
    "after end design": ("END DESIGN\n", "END DESIGN\nROW ROW_9 ignis_unit 0 29970 N DO 1 BY 1 STEP 480 0 ;\n",
                         "'ROW ROW_9 ignis_unit' after END DESIGN"),
    "no tap": (re.compile(r"tap_1(?= \+ PLACED \( \d+ 3330 \))"), "fill_1", "no tap_1 in ROW_1 from 0.000 to"),
    "no components": (re.compile(r"COMPONENTS \d+ ;.*END COMPONENTS\n", re.DOTALL), "", "no cell is placed"),
}

# changes of width, made before the gaps are filled
EMPTIED = {
    "no ccs": (re.compile(r"ccs_4"), "bufv_2", "none of the 2 non-empty rows holds a ccs_4"),
    "only taps": (re.compile(r"ccs_4|bufv_2"), "fill_1", "only taps and fillers"),
}


def garbled(text, old, new):
    changed = old.sub(new, text) if isinstance(old, re.Pattern) else text.replace(old, new)
    assert changed != text
    return changed


@pytest.mark.parametrize("kind", [*GARBLED, *EMPTIED])
def test_garbled_design(tmp_path, capsys, kind):
    text = (CASES / "inside.def").read_text()
    if kind in GARBLED:
        old, new, reason = GARBLED[kind]
        changed = garbled(filled(text), old, new)
    else:
        old, new, reason = EMPTIED[kind]
        changed = filled(garbled(text, old, new))
    path = tmp_path / "garbled.def"
    path.write_text(changed)

    status, out, err = run(capsys, path)
    assert status == 2
    assert " = " not in out
    assert err.startswith(str(path)) and reason in err
    assert err.count("\n") == 1


def test_cut_design():
    """Every DEF cut short at a line is refused; af01a13 measured the DEF cut just before END DESIGN."""
    lines = filled((CASES / "inside.def").read_text()).splitlines(keepends=True)
    end = max(index for index, line in enumerate(lines) if line.strip() == "END DESIGN")
    for count in range(end + 1):
        with pytest.raises(placement.PlacementError):
            placement.parse("".join(lines[:count]), "cut.def")
    with pytest.raises(placement.PlacementError, match="cut.def: no END DESIGN"):
        placement.parse("".join(lines[:end]), "cut.def")


def test_missing_design(tmp_path, capsys):
    status, out, err = run(capsys, filled_case(tmp_path, "inside.def"), tmp_path / "absent.def")
    assert status == 2 and out == ""
    assert "absent.def: file not found" in err


def test_template_not_utf8(tmp_path, capsys):
    path = tmp_path / "ignis_unit.toml"
    path.write_bytes(LATIN_1.replace(b"*", b"#") + template.TEMPLATE_PATH.read_bytes())
    status, out, err = run(capsys, CASES / "block_row9.def", "--template", path)
    assert status == 2 and out == ""
    assert err == f"placement: {path}: template is not UTF-8 text\n"


# OpenROAD databases

def tech_lef(tpl, units):
    site = tpl["site.name"]
    lines = ["VERSION 5.8 ;", "UNITS", f"  DATABASE MICRONS {units} ;", "END UNITS",
             f"SITE {site}", "  CLASS CORE ;", "  SYMMETRY Y ;", f"  SIZE {tpl.width} BY {tpl.height} ;", f"END {site}"]
    for entry in LIBRARY:
        lines += [f"MACRO {entry.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;",
                  f"  SIZE {entry.sites * tpl.width:.3f} BY {tpl.height} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;",
                  f"END {entry.name}"]
    return "\n".join(lines + ["END LIBRARY", ""])


@pytest.mark.parametrize("units", [1000, 2000])
def test_odb_reads_as_its_def(tmp_path, capsys, units):
    """af01a13 reads the ODB at both scales too, and fails here only on the figures along runs."""
    lef = tmp_path / "tech.lef"
    lef.write_text(tech_lef(template.load(), units))
    design = tmp_path / "runs.def"
    design.write_text(layout(CCS_RUNS, TAP_RUNS, units=units))
    odb = tmp_path / "runs.odb"
    script = tmp_path / "write.tcl"
    script.write_text(f"read_lef {lef}\nread_def {design}\nwrite_db {odb}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                   check=True, capture_output=True)

    _, from_def, _ = run(capsys, design)
    status, from_odb, err = run(capsys, odb)
    assert status == 0, err
    assert from_odb.replace(str(odb), "design") == from_def.replace(str(design), "design")
    assert figure_values(from_odb) == pytest.approx({"rows_without_ccs": 0, "ccs_reach_um": 30.24,
                                                     "tap_reach_um": 14.40})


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
    assert f"{CASES / 'block_row9.def'} ROW_9: 121 cells, ccs reach" in out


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
    assert placement.switch_width(FOOTER, "ccs_4", "footer", DEVICE) == pytest.approx(3 * 1.08)


def test_switch_width_of_the_schematic():
    # five fingers of 1.08 um in cells/ccs_4/ccs_4.spice
    text = (ROOT / "cells" / "ccs_4" / "ccs_4.spice").read_text()
    assert placement.switch_width(text, "ccs_4", "ccs_4.spice", DEVICE) == pytest.approx(5.40)


@pytest.mark.parametrize("old, new, reason", [
    ("sky130_fd_pr__nfet_01v8 ad", "sky130_fd_pr__pfet_01v8 ad",
     "X0 of ccs_4 is sky130_fd_pr__pfet_01v8, but the switch device is sky130_fd_pr__nfet_01v8"),
    ("sky130_fd_pr__nfet_01v8 ad", "nokit_fd_pr__nfet_01v8 ad",
     "X0 of ccs_4 is nokit_fd_pr__nfet_01v8, but the switch device is sky130_fd_pr__nfet_01v8"),
    ("SC__label3xt1", "VPWR", "X0 of ccs_4 is no footer device"),
    ("VGND__label2xt3 GND", "GND GND", "X0 of ccs_4 is no footer device"),
    ("w=1.08 l=0.18 m=2", "l=0.18", "does not read as"),
    ("m=2", "m=two", "X1 of ccs_4 has a width that is not a number"),
    (".subckt ccs_4", ".subckt bufv_2", "no subcircuit ccs_4"),
])
def test_switch_netlist_garbled(old, new, reason):
    with pytest.raises(placement.PlacementError, match=reason):
        placement.switch_width(FOOTER.replace(old, new), "ccs_4", "footer", DEVICE)


def test_switch_netlist_without_devices():
    text = ".subckt ccs_4 SC VPWR VGND GND\nRw0 VGND GND 1\n.ends ccs_4\n"
    with pytest.raises(placement.PlacementError, match="holds no footer device"):
        placement.switch_width(text, "ccs_4", "footer", DEVICE)


def test_switch_netlist_on_the_command_line(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOOTER)
    status, out, _ = run(capsys, CASES / "block_row9.def", "--switch-netlist", netlist)
    assert status == 0
    assert "2 ccs_4 of 6.48 um switch width" in out

    status, out, err = run(capsys, CASES / "block_row9.def", "--switch-netlist", tmp_path / "absent.spice")
    assert status == 2 and out == ""
    assert "absent.spice: file not found" in err


def test_switch_netlist_of_another_kit(tmp_path, capsys):
    """af01a13 took any model with nfet in its name and printed 10.80 um of switch width for this netlist."""
    netlist = tmp_path / "cells.spice"
    schematic = (ROOT / "cells" / "ccs_4" / "ccs_4.spice").read_text()
    netlist.write_text(schematic.replace(DEVICE, "nokit_fd_pr__nfet_01v8"))
    status, out, err = run(capsys, CASES / "block_row9.def", "--switch-netlist", netlist)
    assert status == 2 and out == ""
    assert err == f"{netlist}: XM1 of ccs_4 is nokit_fd_pr__nfet_01v8, but the switch device is {DEVICE}\n"


def test_switch_netlist_not_utf8(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(LATIN_1 + FOOTER.encode())
    status, out, err = run(capsys, CASES / "block_row9.def", "--switch-netlist", netlist)
    assert status == 2 and out == ""
    assert err == f"{netlist}: file is not UTF-8 text\n"
