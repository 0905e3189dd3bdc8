"""The template held against the drawing rules and the devices the generators draw."""

from pathlib import Path

from ignis import template
from ignis.layout.draw import DEVICES
from ignis.layout.rules import RULES
from ignis.template import ROLES, Template, TemplateError

TOLERANCE = 1e-9


def _devices(tpl):
    for role, kinds in ROLES.items():
        for kind, key in kinds.items():
            device = tpl[key]
            if device not in DEVICES:
                raise TemplateError(f"{key}: {device} is not a device the generators draw")
            if DEVICES[device][0] != kind:
                article = "an" if kind == "n" else "a"
                raise TemplateError(f"{key}: {device} is not {article} {kind}fet")


def _sizes(tpl):
    if abs(tpl["grid.manufacturing"] - RULES.grid) > TOLERANCE:
        raise TemplateError(f"grid.manufacturing: {tpl['grid.manufacturing']} differs from the rules' {RULES.grid}")
    if tpl["ccs.l"] < RULES.poly_width - TOLERANCE:
        raise TemplateError(f"ccs.l: {tpl['ccs.l']} um is under the poly width of {RULES.poly_width} um")

    # the li1 beneath a rail carries an mcon in every site
    least = max(RULES.li_width, RULES.mcon_width)
    if tpl["rails.li1_width"] < least - TOLERANCE:
        raise TemplateError(f"rails.li1_width: {tpl['rails.li1_width']} um cannot hold an mcon ({least} um)")
    least = RULES.mcon_width + RULES.mcon_space
    if tpl.width < least - TOLERANCE:
        raise TemplateError(f"site.width: {tpl.width} um leaves rail mcons of two sites under their spacing")
    if tpl["rails.met1_width"] < RULES.mcon_width + 2 * RULES.mcon_m1_enclosure[0] - TOLERANCE:
        raise TemplateError(f"rails.met1_width: {tpl['rails.met1_width']} um cannot enclose an mcon")


def _clearance(tpl):
    half_rail = tpl["rails.met1_width"] / 2
    height = tpl.height
    space = RULES.m1_space

    if tpl["vgnd.top"] - tpl["vgnd.bottom"] < RULES.m1_width:
        raise TemplateError("vgnd.top: VGND track narrower than the met1 minimum width")
    if tpl["vgnd.bottom"] - half_rail < space - TOLERANCE:
        raise TemplateError(
            f"vgnd.bottom: {tpl['vgnd.bottom'] - half_rail:.3f} um from the GND rail, "
            f"under the met1 spacing of {space} um"
        )

    # met1 shapes a router will add at a pin: an mcon pad and a via pad
    mcon_pad = RULES.mcon_width / 2 + RULES.mcon_m1_enclosure[0]
    via_pad = RULES.via_width / 2 + RULES.via_m1_enclosure[0]
    reach = max(mcon_pad, via_pad)
    blocked = [
        ("GND rail", -half_rail, half_rail),
        ("VGND track", tpl["vgnd.bottom"], tpl["vgnd.top"]),
        ("VPWR rail", height - half_rail, height + half_rail),
    ]
    for row in tpl["pins.rows"]:
        y = tpl.pin_y(row)
        for name, low, high in blocked:
            gap = max(low - (y + reach), (y - reach) - high)
            if gap < space - TOLERANCE:
                raise TemplateError(
                    f"pins.rows: a pad on row {row} (y = {y:.3f}) comes {gap:.3f} um from the "
                    f"{name}, under the met1 spacing of {space} um"
                )


def _wells(tpl):
    nwell = tpl["well.nwell_bottom"]
    height = tpl.height
    if not tpl["vgnd.top"] < nwell < height:
        raise TemplateError("well.nwell_bottom: nwell edge must lie between the VGND track and the top edge")
    if height + tpl["well.nwell_overhang"] - nwell < RULES.nwell_width - TOLERANCE:
        raise TemplateError("well.nwell_bottom: nwell narrower than its minimum width")

    edge = tpl["well.implant_edge"]
    contact_top = tpl.gate_y + RULES.licon_width / 2
    if edge - contact_top < RULES.poly_licon_psdm_space - TOLERANCE:
        raise TemplateError(
            f"well.implant_edge: psdm at {edge} um comes {edge - contact_top:.3f} um from the poly licons "
            f"on pin row {tpl['pins.gate_row']}, under {RULES.poly_licon_psdm_space} um"
        )
    if height + tpl["well.implant_overhang"] - edge < RULES.implant_width - TOLERANCE:
        raise TemplateError(f"well.implant_edge: psdm above {edge} um is narrower than {RULES.implant_width} um")


def check(tpl: Template) -> Template:
    _sizes(tpl)
    _devices(tpl)
    _clearance(tpl)
    _wells(tpl)
    return tpl


def load(path: Path = template.TEMPLATE_PATH) -> Template:
    tpl = template.load(path)
    try:
        return check(tpl)
    except TemplateError as err:
        raise TemplateError(f"{path}: {err}") from None
