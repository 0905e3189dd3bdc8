from ignis.cells import cell
from ignis.layout.draw import Canvas
from ignis.layout.rules import RULES

SITES = cell("bufv_2").sites

L = 0.15
N_DIFF = (0.56, 1.30)
P_DIFF = (2.00, 3.05)


def draw(tpl):
    c = Canvas("bufv_2", SITES, tpl)
    c.frame()
    c.implants(tpl["well.implant_edge"])
    band = tpl.gate_y
    step = c.gate_offset(L)
    li_end = RULES.licon_li_enclosure[1]

    # columns: stage 1 (source, A, n1), then stage 2 (source, n1, X, n1, source)
    licon_reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    source_1 = 0.0
    gate_a = source_1 + step
    net_n1 = gate_a + step
    source_2 = net_n1 + 2 * licon_reach + RULES.difftap_space
    gate_1 = source_2 + step
    net_x = gate_1 + step
    gate_2 = net_x + step
    source_3 = gate_2 + step

    # the X drain column goes on li1 column 3, so that it holds a router's mcon
    shift = tpl.pin_x(3) - net_x
    source_1, gate_a, net_n1, source_2, gate_1, net_x, gate_2, source_3 = (
        x + shift for x in (source_1, gate_a, net_n1, source_2, gate_1, net_x, gate_2, source_3)
    )
    margin = RULES.difftap_space / 2 + licon_reach
    assert source_1 >= margin - 1e-9 and source_3 <= c.width - margin + 1e-9
    islands = ([source_1, net_n1], [source_2, net_x, source_3])

    # active
    ends = {}
    for columns in islands:
        _, n_stacks = c.diffusion(columns, *N_DIFF)
        _, p_stacks = c.diffusion(columns, *P_DIFF)
        for x, n, p in zip(columns, n_stacks, p_stacks):
            ends[x] = (n[0][1] - li_end, n[-1][3] + li_end, p[0][1] - li_end, p[-1][3] + li_end)

    # sources to the rails, drains joined across the band
    for x in (source_1, source_2, source_3):
        c.strip(x, 0, ends[x][1])
        c.strip(x, ends[x][2], tpl.height)
    c.strip(net_n1, ends[net_n1][0], ends[net_n1][3])
    strip_x = c.strip(net_x, ends[net_x][0], ends[net_x][3])
    c.pin("X", "li1", strip_x)

    # gates
    low, high = N_DIFF[0] - RULES.gate_extension, P_DIFF[1] + RULES.gate_extension
    for x in (gate_a, gate_1, gate_2):
        c.gate(x, low, high, L)

    # input contact left of gate A, its li1 pad one li1 space clear of the n1 strip
    pad_reach = RULES.licon_width / 2 + RULES.licon_li_enclosure[1]
    contact_a = net_n1 - RULES.li_width / 2 - RULES.li_space - pad_reach
    poly, pad_a = c.poly_contact(contact_a, band)
    c.rect("poly", poly[0], poly[1], gate_a + L / 2, poly[3])
    c.pin("A", "li1", pad_a)

    # stage 2 gates from n1, contacted in the band where the source strips break
    poly, pad = c.poly_contact(source_2, band)
    c.rect("poly", poly[0], poly[1], gate_2 + L / 2, poly[3])
    c.rect("li1", net_n1 - RULES.li_width / 2, pad[1], pad[2], pad[3])

    c.npc_band(band)
    c.threshold("vigilant", "n", 0, 0, c.width, N_DIFF[1] + RULES.vt_gate_enclosure)
    c.threshold("vigilant", "p", 0, P_DIFF[0] - RULES.vt_gate_enclosure, c.width, tpl.height)
    return c
