from ignis.cells import cell
from ignis.layout.draw import Canvas
from ignis.layout.rules import RULES

SITES = cell("ccs_4").sites

N_DIFF = (0.28, 1.36)


def finger_count(width, length):
    """The most gates of length L that fit across a cell of the given width."""
    pitch = 2 * (RULES.licon_width / 2 + RULES.gate_licon_space) + length
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    return int((width - RULES.difftap_space - 2 * reach) / pitch + 1e-9)


def draw(tpl):
    length = tpl["ccs.l"]
    c = Canvas("ccs_4", SITES, tpl)
    c.frame()
    c.implants(tpl["well.implant_edge"])
    band = tpl.gate_y
    step = c.gate_offset(length)
    li_end = RULES.licon_li_enclosure[1]
    vgnd_y = (tpl["vgnd.bottom"] + tpl["vgnd.top"]) / 2
    assert N_DIFF[1] <= tpl["well.nwell_bottom"] - RULES.ndiff_well_space + 1e-9

    # source, gate, drain, gate, source, ...
    fingers = finger_count(c.width, length)
    if fingers < 1:
        raise ValueError(f"ccs.l: {length} um leaves no ccs_4 finger in {SITES} sites")
    first = (c.width - 2 * fingers * step) / 2
    columns = [first + 2 * i * step for i in range(fingers + 1)]
    gates = [x + step for x in columns[:-1]]
    _, stacks = c.diffusion(columns, *N_DIFF)

    # source strips as wide as the drain strips beside them allow
    half = 2 * step - RULES.li_width / 2 - RULES.li_space
    edge = RULES.li_space / 2
    for x, stack in zip(columns[0::2], stacks[0::2]):
        c.rect("li1", max(x - half, edge), 0, min(x + half, c.width - edge), stack[-1][3] + li_end)

    # drains: li1 under a met1 strap that joins the VGND track
    mcon_pitch = RULES.mcon_width + RULES.mcon_space
    for x, stack in zip(columns[1::2], stacks[1::2]):
        bottom, top = stack[0][1] - li_end, stack[-1][3] + li_end
        # a drain strip must clear the li1 under the GND rail
        assert bottom >= RULES.li_width + tpl["rails.li1_width"] / 2 - 1e-9
        c.strip(x, bottom, top)
        count = int((top - RULES.mcon_width / 2 - vgnd_y) / mcon_pitch + 1e-9) + 1
        vias = [c.mcon(x, vgnd_y + i * mcon_pitch) for i in range(count)]
        # the wider enclosure goes on the sides, so the strap ends low enough for a via pad on the SC pin
        short, wide = RULES.mcon_m1_enclosure
        strap = RULES.mcon_width / 2 + wide
        strap_top = vias[-1][3] + short
        assert strap_top <= band - RULES.via_width / 2 - RULES.via_m1_enclosure[1] - RULES.m1_space + 1e-9
        c.rect("met1", x - strap, tpl["vgnd.bottom"], x + strap, strap_top)

    for x in gates:
        c.gate(x, N_DIFF[0] - RULES.gate_extension, band, length)

    # gate bar, contacted on each inner site
    contacts = [tpl.pin_x(i) for i in range(1, SITES - 1)]
    pads = [c.poly_contact(x, band) for x in contacts]
    c.rect("poly", gates[0] - length / 2, pads[0][0][1], gates[-1] + length / 2, pads[0][0][3])
    bar = c.rect("li1", pads[0][1][0], pads[0][1][1], pads[-1][1][2], pads[0][1][3])
    c.pin("SC", "li1", bar)

    c.npc_band(band)
    c.threshold("switch", "n", 0, 0, c.width, N_DIFF[1] + RULES.vt_gate_enclosure)
    return c
