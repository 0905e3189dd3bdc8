import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from ignis import ROOT, files, template
from ignis.cells import CELLS, ROWS, UnknownCell, cell, check_devices, drawn, generator, schematic_devices
from ignis.layout import fit
from ignis.layout.draw import DEVICES, Canvas, DrawError, abut
from ignis.layout.rules import RULES
from ignis.views import lef

TPL = fit.load()


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ignis.cells", *args], capture_output=True, text=True, cwd=ROOT)


def schematic(name):
    return (ROOT / "cells" / name / f"{name}.spice").read_text()


def subckt_ports(name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", schematic(name), re.MULTILINE | re.IGNORECASE)
    return tuple(match.group(1).split())


@pytest.mark.parametrize("name", CELLS)
def test_cell_fits_the_template(name):
    entry = cell(name)
    canvas = entry.generator.draw(TPL)
    assert canvas.width == pytest.approx(entry.sites * TPL.width)
    assert entry.ports == subckt_ports(name)
    for net, layer, box in canvas.pins:
        if net in ("VPWR", "GND", "VGND"):
            assert layer == "met1" and box[0] == 0 and box[2] == pytest.approx(canvas.width)
        else:
            assert layer in ("li1", "met1")
    # a signal pin may carry a strap of its own on met1, but its access point is on li1
    for port in entry.directions:
        assert any(net == port and layer == "li1" for net, layer, _ in canvas.pins)


@pytest.mark.parametrize("name", CELLS)
def test_every_signal_pin_holds_an_mcon(name):
    entry = cell(name)
    canvas = entry.generator.draw(TPL)
    half = RULES.mcon_width / 2
    for port in entry.directions:
        points = canvas.access_points(port)
        assert points, f"{name}: {port} has no access point"
        x, y = points[0]
        boxes = [box for net, layer, box in canvas.pins if net == port]
        assert any(b[0] <= x - half and x + half <= b[2] and b[1] <= y - half and y + half <= b[3] for b in boxes)


def test_pin_that_overhangs_an_mcon_is_refused():
    # the X strip of the first bufv_2, 0.04 um short of the mcon at x = 1.68
    canvas = Canvas("pins", 5, TPL)
    with pytest.raises(ValueError, match="pin X holds no mcon"):
        canvas.pin("X", "li1", (1.555, 0.595, 1.725, 3.030))
    canvas.pin("Y", "li1", (1.595, 0.595, 1.765, 3.030))


def test_pin_is_labelled_at_its_access_point():
    canvas = Canvas("pins", 5, TPL)
    canvas.pin("X", "li1", (1.555, 0.595, 1.725, 3.030), (1.555, 2.32, 1.765, 2.49))
    labels = [(label.text, label.origin) for label in canvas.cell.labels]
    assert labels == [("X", pytest.approx((1.68, TPL.pin_y(6))))]


@pytest.mark.parametrize("name", CELLS)
def test_schematic_devices_follow_the_role(name):
    check_devices(cell(name), schematic(name), TPL)


def test_vigilant_cell_with_a_gated_pfet_fails():
    text = schematic("bufv_2").replace("XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt", "XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_01v8")
    with pytest.raises(ValueError, match="bufv_2: XMP2 is sky130_fd_pr__pfet_01v8, but a vigilant cell uses"):
        check_devices(cell("bufv_2"), text, TPL)


def test_switch_with_an_lvt_nfet_fails():
    text = schematic("ccs_4").replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v8_lvt ", 1)
    with pytest.raises(ValueError, match="ccs_4: XM1 is sky130_fd_pr__nfet_01v8_lvt"):
        check_devices(cell("ccs_4"), text, TPL)


def test_switch_with_a_pfet_fails():
    text = schematic("ccs_4").replace(".ends", "XMP VGND SC VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(ValueError, match="a switch cell uses no pfet"):
        check_devices(cell("ccs_4"), text, TPL)


@pytest.mark.parametrize("old, new, fault", [
    ("XMN11 m mb GND GND sky130_fd_pr__nfet_01v8 ", "XMN11 m mb GND GND sky130_fd_pr__nfet_01v8_lvt ",
     "XMN11 is sky130_fd_pr__nfet_01v8_lvt, but a vigilant device on GND"),
    ("XMN11 m mb GND GND", "XMN11 m mb VGND GND", "XMN11 is sky130_fd_pr__nfet_01v8, but a gated device on VGND"),
    ("XMN1 nd D VGND GND", "XMN1 nd D GND GND", "XMN1 is sky130_fd_pr__nfet_01v8_lvt, but a vigilant device on GND"),
    ("XMN1 nd D VGND GND", "XMN1 GND D VGND GND", "XMN1 joins GND and VGND"),
])
def test_retention_device_off_its_rail_role_fails(old, new, fault):
    text = schematic("cpff_1").replace(old, new)
    assert text != schematic("cpff_1")
    with pytest.raises(ValueError, match=fault):
        check_devices(cell("cpff_1"), text, TPL)


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"])
def test_retention_pass_gate_takes_either_role(model):
    text = re.sub(r"^(XMN8 x ck_b m GND) \S+", rf"\1 {model}", schematic("cpff_1"), flags=re.MULTILINE)
    assert model in text
    check_devices(cell("cpff_1"), text, TPL)


def test_schematic_device_outside_the_kit_fails():
    text = schematic("bufv_2").replace("sky130_fd_pr__nfet_01v8 ", "nokit_fd_pr__nfet_01v8 ", 1)
    with pytest.raises(ValueError, match="XMN1 is nokit_fd_pr__nfet_01v8, not a device"):
        check_devices(cell("bufv_2"), text, TPL)


def test_schematic_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit bufv_2"):
        schematic_devices(schematic("ccs_4"), "bufv_2")


def test_template_device_moves_the_threshold_implant():
    hvtp = (78, 44)
    drawn = generator("bufv_2").draw(TPL)
    assert any((p.layer, p.datatype) == hvtp for p in drawn.cell.polygons)
    plain = fit.check(template.Template(dict(TPL.values, **{"devices.vigilant_p": "sky130_fd_pr__pfet_01v8"})))
    drawn = generator("bufv_2").draw(plain)
    assert not any((p.layer, p.datatype) == hvtp for p in drawn.cell.polygons)


def test_devices_are_in_the_kit():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    defined = set(re.findall(r"^\.subckt\s+(\S+)", models.read_text(), re.MULTILINE | re.IGNORECASE))
    assert set(DEVICES) <= defined


def test_signoff_lists_the_package_cells():
    config = tomllib.loads((ROOT / "signoff" / "ignis.toml").read_text())
    assert tuple(config["library"]["cells"]) == CELLS
    rows = {entry.name: entry for entry in ROWS}
    for entry in config.get("cell", []):
        assert entry["name"] in CELLS or entry["name"] in rows
    for name, row in rows.items():
        entry = next(entry for entry in config["cell"] if entry["name"] == name)
        assert entry["row"] is False
        assert entry["ports"].split() == list(row.ports)
        assert entry["joined"] == ["VPWR", "GND"]


# rows

@pytest.mark.parametrize("row", ROWS, ids=lambda row: row.name)
def test_row_refers_to_its_cells_side_by_side(row):
    canvas = row.generator.draw(TPL)
    placed = [(reference.cell.name, reference.origin[0], reference.origin[1]) for reference in canvas.cell.references]
    x, expected = 0.0, []
    for name in row.cells:
        expected.append((name, pytest.approx(x), 0))
        x += cell(name).sites * TPL.width
    assert placed == expected
    assert canvas.width == pytest.approx(x)
    assert not [p for p in canvas.cell.polygons if (p.layer, p.datatype) not in ((67, 16), (68, 16))]


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row.name)
def test_row_schematic_places_the_same_cells(row):
    assert row.ports == subckt_ports(row.name)
    instances = [line.split()[-1] for line in schematic(row.name).splitlines() if line.startswith("X")]
    assert instances == list(row.cells)


@pytest.mark.parametrize("row", ROWS, ids=lambda row: row.name)
def test_row_pins_lie_on_the_pins_of_its_cells(row):
    canvas = row.generator.draw(TPL)
    labels = {label.text for label in canvas.cell.labels}
    assert labels == set(row.ports)
    x, inner = 0.0, []
    for name in row.cells:
        part = generator(name).draw(TPL)
        inner += [(net, layer, (b[0] + x, b[1], b[2] + x, b[3])) for net, layer, b in part.pins]
        x += part.width
    for net, layer, box in canvas.pins:
        assert any(net == other and layer == where and all(a == pytest.approx(b) for a, b in zip(box, shape))
                   for other, where, shape in inner) or net in ("VPWR", "GND")
    assert "VGND" not in {net for net, _, _ in canvas.pins}


def test_row_gds_holds_its_cells(tmp_path):
    path = drawn("cpff_1_row").generator.draw(TPL).write(tmp_path / "cpff_1_row.gds")
    library = gdstk.read_gds(path)
    assert {c.name for c in library.cells} == {"cpff_1_row", "tap_1", "cpff_1", "ccs_4"}
    assert [c.name for c in library.top_level()] == ["cpff_1_row"]


def test_row_port_that_no_cell_has_fails():
    parts = [generator("tap_1").draw(TPL), generator("ccs_4").draw(TPL)]
    with pytest.raises(DrawError, match="row: no part of tap_1, ccs_4 has a pin D"):
        abut("row", parts, ("D", "SC", "VPWR", "GND"), TPL)


@pytest.mark.parametrize("rows, symmetry", [(["N", "FS"], "X Y"), (["N"], "Y")])
def test_lef_takes_symmetry_and_site_from_the_template(rows, symmetry):
    tpl = fit.check(template.Template(dict(TPL.values, **{"site.rows": rows, "site.name": "other_unit"})))
    entry = cell("bufv_2")
    text = lef.render(entry.generator.draw(tpl), entry)
    assert f"  SYMMETRY {symmetry} ;" in text
    assert "  SITE other_unit ;" in text


def test_lef_refuses_pins_that_are_not_ports():
    entry = cell("bufv_2")
    short = type(entry)(entry.name, entry.sites, entry.role, ("A", "VPWR", "VGND", "GND"), {"A": "INPUT"})
    with pytest.raises(ValueError, match="pins and ports differ"):
        lef.render(entry.generator.draw(TPL), short)


def test_lef_obstructs_wiring_outside_pins():
    entry = cell("bufv_2")
    canvas = entry.generator.draw(TPL)
    obs = lef.render(canvas, entry).split("  OBS\n")[1]
    # the li1 rails sit under OBS, the X strip under its PIN only
    assert f"RECT 0.000 -0.085 {canvas.width:.3f} 0.085 ;" in obs
    x_pin = [box for net, _, box in canvas.pins if net == "X"][0]
    assert "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*x_pin) not in obs


def test_ccs_length_comes_from_the_template():
    canvas = generator("ccs_4").draw(TPL)
    polys = [p for p in canvas.cell.polygons if (p.layer, p.datatype) == (66, 20)]
    widths = {round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3) for p in polys}
    assert TPL["ccs.l"] in widths
    assert f"l={TPL['ccs.l']}" in schematic("ccs_4")


def test_ccs_length_is_the_study_choice():
    report = (ROOT / "reports" / "ccs_study.md").read_text()
    match = re.search(r"L = (\d\.\d+) um is recommended", report)
    assert float(match.group(1)) == TPL["ccs.l"]


def test_unknown_cell_name():
    with pytest.raises(UnknownCell, match="unknown cell 'nokit_1'"):
        generator("nokit_1")


def test_cli_unknown_cell_writes_nothing(tmp_path):
    result = run_cli("tap_1", "nokit_1", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "unknown cell 'nokit_1'" in result.stderr
    assert not any(tmp_path.iterdir())


def test_cli_garbled_template_writes_nothing(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(template.TEMPLATE_PATH.read_text().replace("[vgnd]", "[vgnd"))
    out = tmp_path / "out"
    result = run_cli("--template", str(bad), "--out", str(out))
    assert result.returncode == 2
    assert "bad.toml" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "old, new, key",
    [
        ("bottom = 0.38", "bottom = 0.375", "vgnd.bottom"),
        ('vigilant_n = "sky130_fd_pr__nfet_01v8"', 'vigilant_n = "nokit_fd_pr__nfet_01v8"', "devices.vigilant_n"),
    ],
)
def test_cli_bad_template_writes_nothing(tmp_path, old, new, key):
    text = template.TEMPLATE_PATH.read_text()
    assert old in text
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace(old, new))
    out = tmp_path / "out"
    result = run_cli("--template", str(bad), "--out", str(out))
    assert result.returncode == 2
    assert key in result.stderr
    assert not out.exists()


def test_cli_switch_length_without_a_finger_writes_nothing(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(template.TEMPLATE_PATH.read_text().replace(f"l = {TPL['ccs.l']}", "l = 2.5"))
    out = tmp_path / "out"
    result = run_cli("--template", str(bad), "--out", str(out))
    assert result.returncode == 2
    assert result.stderr == f"error: {bad}: ccs.l: 2.5 um leaves no ccs_4 finger in 6 sites\n"
    assert not out.exists()


def test_cli_draws_every_cell(tmp_path):
    result = run_cli("--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    for name in CELLS:
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "lef" / f"{name}.lef").read_text().startswith("# generated by")
    for row in ROWS:
        assert (tmp_path / "gds" / f"{row.name}.gds").stat().st_size > 0
        assert not (tmp_path / "lef" / f"{row.name}.lef").exists()
    assert (tmp_path / "site" / "ignis_unit.lef").exists()
    assert not list(tmp_path.rglob("*.tmp"))


def test_write_ignores_a_stale_temporary(tmp_path):
    # the first writer used <name>.tmp beside its output, which a second writer could take
    (tmp_path / "tap_1.tmp").mkdir()
    generator("tap_1").draw(TPL).write(tmp_path / "tap_1.gds")
    files.write_text(tmp_path / "tap_1.lef", "x\n")
    assert (tmp_path / "tap_1.gds").stat().st_size > 0
    assert (tmp_path / "tap_1.lef").read_text() == "x\n"


def test_two_writers_at_once(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        for _ in range(4):
            results = list(pool.map(lambda _: run_cli("--out", str(tmp_path)), range(2)))
            assert [result.returncode for result in results] == [0, 0], [result.stderr for result in results]
    assert not list(tmp_path.rglob("*.tmp"))


def test_licon_column_fills_the_span():
    canvas = generator("tap_1").draw(TPL)
    boxes = canvas.licon_column(1.0, 0.5, 0.5 + 2 * RULES.licon_width + RULES.licon_space)
    assert len(boxes) == 2
    boxes = canvas.licon_column(1.0, 0.5, 0.5 + 2 * RULES.licon_width + RULES.licon_space - RULES.grid)
    assert len(boxes) == 1
