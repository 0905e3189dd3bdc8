import copy
import tomllib

import pytest

from ignis import template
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


def test_committed_template_passes():
    tpl = template.load()
    assert tpl.width == 0.48
    assert tpl.height == 3.33
    assert tpl.pin_y(2) == pytest.approx(0.925)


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


def test_width_off_grid():
    with pytest.raises(TemplateError, match=r"site\.width: 0\.482 is off the 0\.005 um grid"):
        template.check(variant(site__width=0.482))
    template.check(variant(site__width=0.485))


def test_vgnd_spacing_to_gnd_rail():
    # rail edge at 0.24, met1 spacing 0.14
    with pytest.raises(TemplateError, match=r"vgnd\.bottom: 0\.135 um from the GND rail"):
        template.check(variant(vgnd__bottom=0.375))
    template.check(variant(vgnd__bottom=0.38))


def test_vgnd_track_too_narrow():
    with pytest.raises(TemplateError, match=r"vgnd\.top"):
        template.check(variant(vgnd__bottom=0.38, vgnd__top=0.515))
    template.check(variant(vgnd__bottom=0.38, vgnd__top=0.52))


def test_pin_row_under_a_rail():
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 0 .* GND rail"):
        template.check(variant(pins__rows=[0, 2]))
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 8 .* VPWR rail"):
        template.check(variant(pins__rows=[7, 8]))


def test_pin_row_against_vgnd_track():
    # the plan's first track, 0.415 to 0.695, leaves 0.10 um to a via pad on row 2
    with pytest.raises(TemplateError, match=r"pins\.rows: a pad on row 2 .* VGND track"):
        template.check(variant(vgnd__bottom=0.415, vgnd__top=0.695))
    # via pad bottom at 0.795: 0.655 is just past, 0.655 - 0.005 just inside
    with pytest.raises(TemplateError, match=r"VGND track"):
        template.check(variant(vgnd__top=0.66))
    template.check(variant(vgnd__top=0.655))


def test_pin_row_outside_cell():
    with pytest.raises(TemplateError, match=r"pins\.rows: row 9"):
        template.check(variant(pins__rows=[2, 9]))


def test_nwell_edge_bounds():
    with pytest.raises(TemplateError, match=r"well\.nwell_bottom"):
        template.check(variant(well__nwell_bottom=0.6))
    with pytest.raises(TemplateError, match=r"well\.nwell_bottom"):
        template.check(variant(well__nwell_bottom=2.70))
    template.check(variant(well__nwell_bottom=2.68))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[site\nwidth = 0.48\n")
    with pytest.raises(TemplateError, match="bad.toml"):
        template.load(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        template.load(tmp_path / "none.toml")
