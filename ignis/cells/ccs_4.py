from ignis.layout.draw import Canvas
from ignis.layout.rules import RULES

SITES = 6
PORTS = ("SC", "VPWR", "VGND", "GND")
DIRECTIONS = {"SC": "INPUT"}
LEF_CLASS = "CORE"

FINGERS = 4
N_DIFF = (0.30, 1.30)


def draw(tpl):
    length = tpl["ccs.l"]
    c = Canvas("ccs_4", SITES, tpl)
    c.frame()
    c.implants(tpl["well.implant_edge"])
    band = tpl.pin_y(4)
    step = c.gate_offset(length)
    li_end = RULES.licon_li_enclosure[1]
    vgnd_y = (tpl["vgnd.bottom"] + tpl["vgnd.top"]) / 2

    # drain, gate, source, ... drain: the outer columns are drains, so three mcons reach the VGND track
    first = (c.width - 2 * FINGERS * step) / 2
    columns = [first + 2 * i * step for i in range(FINGERS + 1)]
    gates = [x + step for x in columns[:-1]]
    _, stacks = c.diffusion(columns, *N_DIFF)

    for i, (x, stack) in enumerate(zip(columns, stacks)):
        top = stack[-1][3] + li_end
        if i % 2 == 0:
            bottom = stack[0][1] - li_end
            # a drain strip must clear the li1 under the GND rail
            assert bottom >= RULES.li_width + tpl["rails.li1_width"] / 2 - 1e-9
            c.strip(x, bottom, top)
            c.mcon(x, vgnd_y)
        else:
            c.strip(x, 0, top)

    for x in gates:
        c.gate(x, N_DIFF[0] - RULES.gate_extension, band, length)

    # gate bar, contacted on each inner site
    contacts = [tpl.pin_x(i) for i in range(1, SITES - 1)]
    pads = [c.poly_contact(x, band) for x in contacts]
    c.rect("poly", gates[0] - length / 2, pads[0][0][1], gates[-1] + length / 2, pads[0][0][3])
    bar = c.rect("li1", pads[0][1][0], pads[0][1][1], pads[-1][1][2], pads[0][1][3])
    c.pin("SC", "li1", bar)

    c.npc_band(band)
    return c
