import copy
import re
import tomllib

import pytest

from ignis import template
from ignis.layout import fit
from ignis.template import TemplateError

BASE = tomllib.loads(template.TEMPLATE_PATH.read_text())


def variant(**changes):
    data = copy.deepcopy(BASE)
    for key, value in changes.items():
        section, name = key.split("__")
        if value is None:
            del data[section][name]
        else:
            data[section][name] = value
    return data


def checked(**changes):
    return fit.check(template.check(variant(**changes)))


def test_pin_rows_are_met1_tracks():
    tpl = fit.load()
    for row in tpl["pins.rows"]:
        assert tpl.pin_y(row) == pytest.approx(BASE["tracks"]["met1_first"] + row * BASE["tracks"]["met1_pitch"])
    assert tpl.gate_y == tpl.pin_y(BASE["pins"]["gate_row"])


def test_missing_key_is_named():
    with pytest.raises(TemplateError, match=r"vgnd\.top: missing"):
        template.check(variant(vgnd__top=None))


def test_missing_section_is_named():
    data = copy.deepcopy(BASE)
    del data["pins"]
    with pytest.raises(TemplateError, match=r"pins\.x_first: missing"):
        template.check(data)


def test_wrong_type_is_named():
    with pytest.raises(TemplateError, match=r"site\.width: expected a number"):
        template.check(variant(site__width="0.48"))
    with pytest.raises(TemplateError, match=r"pins\.rows: expected an integer"):
        template.check(variant(pins__rows=[2, 3.0]))


def test_zero_grid_is_refused():
    with pytest.raises(TemplateError, match=r"grid\.manufacturing: must be positive"):
        template.check(variant(grid__manufacturing=0))


def test_grid_must_be_the_rules_grid():
    with pytest.raises(TemplateError, match=r"grid\.manufacturing: 0\.0025 differs"):
        checked(grid__manufacturing=0.0025)


def test_value_off_grid():
    with pytest.raises(TemplateError, match=r"vgnd\.top: 0\.652 is off the 0\.005 um grid"):
        template.check(variant(vgnd__top=0.652))
    template.check(variant(vgnd__top=0.645))


def test_site_width_is_the_pin_pitch():
    with pytest.raises(TemplateError, match=r"pins\.x_pitch: 0\.48 differs from the site width 0\.46"):
        template.check(variant(site__width=0.46))
    with pytest.raises(TemplateError, match=r"pins\.x_pitch"):
        template.check(variant(site__width=0.485))
    template.check(variant(site__width=0.5, pins__x_pitch=0.5, pins__x_first=0.25))


def test_site_width_holds_rail_mcons():
    # one rail mcon a site, 0.17 um wide and 0.19 um apart; 0.35 is the nearest width whose centre is on grid
    with pytest.raises(TemplateError, match=r"site\.width: 0\.35 um"):
        checked(site__width=0.35, pins__x_pitch=0.35, pins__x_first=0.175)
    checked(site__width=0.36, pins__x_pitch=0.36, pins__x_first=0.18)


def test_pin_column_on_the_site_centre():
    with pytest.raises(TemplateError, match=r"pins\.x_first: 0\.5 is not the site centre 0\.24"):
        template.check(variant(pins__x_first=0.50))
    with pytest.raises(TemplateError, match=r"pins\.x_first"):
        template.check(variant(pins__x_first=0.245))


def test_tracks_fill_the_height():
    with pytest.raises(TemplateError, match=r"tracks\.met1_count: 8 tracks"):
        template.check(variant(tracks__met1_count=8))
    with pytest.raises(TemplateError, match=r"tracks\.met1_first: 0\.19"):
        template.check(variant(tracks__met1_first=0.19))


def test_row_orientation_and_symmetry():
    with pytest.raises(TemplateError, match=r"site\.rows: 'FX'"):
        template.check(variant(site__rows=["N", "FX"]))
    with pytest.raises(TemplateError, match=r"site\.symmetry: 'Z'"):
        template.check(variant(site__symmetry="Z"))
    assert template.check(variant(site__rows=["N", "FS"], site__symmetry="Y")).cell_symmetry == "X Y"
    assert template.check(variant(site__rows=["N"], site__symmetry="Y")).cell_symmetry == "Y"
    assert template.check(variant(site__rows=["N", "FS"], site__symmetry="X")).cell_symmetry == "X"


def test_ccs_length_at_least_the_poly_width():
    with pytest.raises(TemplateError, match=r"ccs\.l: 0\.1 um"):
        checked(ccs__l=0.10)
    with pytest.raises(TemplateError, match=r"ccs\.l: 0\.145 um"):
        checked(ccs__l=0.145)
    checked(ccs__l=0.15)


def test_rail_li1_holds_an_mcon():
    with pytest.raises(TemplateError, match=r"rails\.li1_width: 0\.05 um"):
        checked(rails__li1_width=0.05)
    with pytest.raises(TemplateError, match=r"rails\.li1_width: 0\.165 um"):
        checked(rails__li1_width=0.165)
    checked(rails__li1_width=0.17)


def test_psdm_clears_the_poly_licons():
    # poly licon top at 1.665 + 0.085 = 1.75 um, 0.11 um to psdm
    with pytest.raises(TemplateError, match=r"well\.implant_edge: psdm at 1\.7 um"):
        checked(well__implant_edge=1.70)
    with pytest.raises(TemplateError, match=r"well\.implant_edge: psdm at 1\.855 um comes 0\.105 um"):
        checked(well__implant_edge=1.855)
    checked(well__implant_edge=1.86)


def test_gate_row_is_a_pin_row():
    with pytest.raises(TemplateError, match=r"pins\.gate_row: row 1"):
        template.check(variant(pins__gate_row=1))


def test_vgnd_spacing_to_gnd_rail():
    # rail edge at 0.24, met1 spacing 0.14
    with pytest.raises(TemplateError, match=r"vgnd\.bottom: 0\.135 um from the GND rail"):
        checked(vgnd__bottom=0.375)
    checked(vgnd__bottom=0.38)


def test_vgnd_track_too_narrow():
    with pytest.raises(TemplateError, match=r"vgnd\.top"):
        checked(vgnd__bottom=0.38, vgnd__top=0.515)
    checked(vgnd__bottom=0.38, vgnd__top=0.52)


def test_pin_row_under_a_rail():
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 0 .* GND rail"):
        checked(pins__rows=[0, 2, 4])
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 8 .* VPWR rail"):
        checked(pins__rows=[4, 7, 8])


def test_pin_row_against_vgnd_track():
    # the plan's first track, 0.415 to 0.695, leaves 0.10 um to a via pad on row 2
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 2 .* VGND track"):
        checked(vgnd__bottom=0.415, vgnd__top=0.695)
    # via pad bottom at 0.795: 0.655 is just past, 0.655 - 0.005 just inside
    with pytest.raises(TemplateError, match=r"VGND track"):
        checked(vgnd__top=0.66)
    checked(vgnd__top=0.655)


def test_pin_row_outside_the_tracks():
    with pytest.raises(TemplateError, match=r"pins\.rows: row 9"):
        template.check(variant(pins__rows=[2, 4, 9]))


def test_nwell_edge_bounds():
    with pytest.raises(TemplateError, match=r"well\.nwell_bottom"):
        checked(well__nwell_bottom=0.6)
    with pytest.raises(TemplateError, match=r"well\.nwell_bottom"):
        checked(well__nwell_bottom=2.70)
    checked(well__nwell_bottom=2.68)


@pytest.mark.parametrize("key", ["gated_n", "gated_p", "vigilant_n", "vigilant_p", "ccs"])
def test_device_outside_the_kit_is_refused(key):
    with pytest.raises(TemplateError, match=rf"devices\.{key}: nokit_fd_pr__"):
        checked(**{f"devices__{key}": "nokit_fd_pr__nfet_01v8"})


def test_device_of_the_wrong_kind_is_refused():
    with pytest.raises(TemplateError, match=r"devices\.vigilant_p: sky130_fd_pr__nfet_01v8 is not a pfet"):
        checked(devices__vigilant_p="sky130_fd_pr__nfet_01v8")
    with pytest.raises(TemplateError, match=r"devices\.ccs: sky130_fd_pr__pfet_01v8 is not an nfet"):
        checked(devices__ccs="sky130_fd_pr__pfet_01v8")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[site\nwidth = 0.48\n")
    with pytest.raises(TemplateError, match="bad.toml"):
        template.load(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        template.load(tmp_path / "none.toml")


@pytest.mark.parametrize(
    "changes, says",
    [
        ({"site__width": float("inf")}, r"site\.width: expected a number, got inf"),
        ({"vgnd__top": float("nan")}, r"vgnd\.top: expected a number, got nan"),
        ({"tracks__met1_count": 10**400}, r"tracks\.met1_count: expected an integer"),
    ],
)
def test_numbers_must_be_finite(changes, says):
    with pytest.raises(TemplateError, match=says):
        template.check(variant(**changes))


def write(tmp_path, content):
    path = tmp_path / "ignis_unit.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    return path


def test_empty_file_names_the_file(tmp_path):
    path = write(tmp_path, "")
    with pytest.raises(TemplateError, match=rf"^{re.escape(str(path))}: site\.name: missing$"):
        template.load(path)


def test_failed_check_names_the_file(tmp_path):
    text = template.TEMPLATE_PATH.read_text()
    path = write(tmp_path, text.replace('rows = ["N", "FS"]', 'rows = ["N", "FX"]'))
    for load in (template.load, fit.load):
        with pytest.raises(TemplateError, match=rf"^{re.escape(str(path))}: site\.rows: 'FX'") as caught:
            load(path)
        assert str(caught.value).count(str(path)) == 1


def test_failed_fit_names_the_file(tmp_path):
    path = write(tmp_path, template.TEMPLATE_PATH.read_text().replace(f"l = {template.load()['ccs.l']}", "l = 0.10"))
    with pytest.raises(TemplateError, match=rf"^{re.escape(str(path))}: ccs\.l: 0\.1 um"):
        fit.load(path)
    template.load(path)


def test_unreadable_file_fails(tmp_path):
    path = write(tmp_path, "# lengths in \u00b5m\n".encode("latin-1") + template.TEMPLATE_PATH.read_bytes())
    with pytest.raises(TemplateError, match=rf"^{re.escape(str(path))}: template is not UTF-8 text$"):
        template.load(path)
    folder = tmp_path / "folder.toml"
    folder.mkdir()
    with pytest.raises(TemplateError, match=rf"^{re.escape(str(folder))}: template cannot be read"):
        template.load(folder)


def test_site_name_is_a_lef_name():
    for name in ("../../cells/ignis_unit", "ignis unit", "1unit", "ignis_\u00fcnit", ""):
        with pytest.raises(TemplateError, match=r"site\.name: .* is not a LEF name"):
            template.check(variant(site__name=name))
    assert template.check(variant(site__name="other_unit_2"))["site.name"] == "other_unit_2"
