from ignis.cells import cell
from ignis.layout.draw import Canvas

SITES = cell("fill_1").sites


def draw(tpl):
    # nwell and implants as in every row cell, so that a filled gap keeps the wells joined
    c = Canvas("fill_1", SITES, tpl)
    c.frame()
    c.implants(tpl["well.implant_edge"])
    return c
