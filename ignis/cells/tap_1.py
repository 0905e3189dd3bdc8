from ignis.cells import cell
from ignis.layout.draw import Canvas
from ignis.layout.rules import RULES

SITES = cell("tap_1").sites


def draw(tpl):
    c = Canvas("tap_1", SITES, tpl)
    c.frame()
    x = tpl.pin_x(0)
    half = RULES.licon_width / 2
    end = RULES.licon_difftap_enclosure[1]
    li_end = RULES.licon_li_enclosure[1]
    over = tpl["well.implant_overhang"]
    enclosure = RULES.difftap_implant_enclosure

    # taps keep half the diffusion spacing to each side so that two taps abut; the deck asks only
    # the end enclosure of a tap licon, so the licon may come within 0.02 um of the tap's sides
    left, right = RULES.difftap_space / 2, c.width - RULES.difftap_space / 2

    # the tap's implants stop one implant spacing short of the row cells' nsdm/psdm edge,
    # where a swapped implant would otherwise meet its own kind at a corner
    edge = tpl["well.implant_edge"]
    p_top = edge - RULES.implant_space
    n_bottom = edge + RULES.implant_space

    # substrate tap to GND
    ptap = c.rect("tap", left, over + enclosure, right, p_top - enclosure)
    licons = c.licon_column(x, ptap[1] + end, ptap[3] - end)
    c.rect("li1", x - half, 0, x + half, licons[-1][3] + li_end)

    # nwell tap to VPWR
    ntap = c.rect("tap", left, n_bottom + enclosure, right, tpl.height - over - enclosure)
    licons = c.licon_column(x, ntap[1] + end, ntap[3] - end)
    c.rect("li1", x - half, licons[0][1] - li_end, x + half, tpl.height)

    c.rect("nsdm", 0, -over, c.width, over)
    c.rect("psdm", 0, over, c.width, p_top)
    c.rect("nsdm", 0, n_bottom, c.width, tpl.height - over)
    c.rect("psdm", 0, tpl.height - over, c.width, tpl.height + over)
    return c
