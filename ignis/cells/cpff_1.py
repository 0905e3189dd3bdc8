import itertools
import math

from ignis.cells import cell
from ignis.layout.draw import Canvas, DrawError
from ignis.layout.rules import RULES

SITES = cell("cpff_1").sites

L = 0.15
# I2 is drawn longer than the rest to widen the sampling pulse
L_DELAY = 0.2
P_TOP = 3.05
# the lvt nfets sit low; the standard ones keep their channel the lvtn spacing above the full-width
# lvtn strip along the bottom edge
N_BOTTOM = 0.38
N_BOTTOM_STD = 0.56

# nfet and pfet width of each gate column, named after its nfet
W = {
    "mn1": (0.42, 0.55), "mn2": (0.84, 0.75), "mn7": (0.64, None), "mn8": (0.8, None), "mn11": (0.42, 0.42),
    "mn12": (0.42, 0.5), "mn10": (0.8, None), "mn9": (0.64, None), "mn14": (0.84, 0.64), "mn3": (0.42, 0.42),
    "mn4": (0.42, 0.42), "mn5": (0.42, 0.84), "mn6": (0.42, 0.84), "mn13": (0.74, 0.99),
}
GATED = ("mn1", "mn2", "mn14", "mn3", "mn4")
LVT = GATED + ("mn7", "mn9")

# met1 straps across the latch, bottom to top
STRAP_CK = 1.35
STRAP_DATA = 1.77
STRAP_CK_B = 2.2
STRAP_MB = 2.64


def _columns(tpl):
    pitch = RULES.licon_width / 2 + RULES.gate_licon_space + L / 2
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    gap = 2 * reach + RULES.difftap_space
    # an lvt and a standard gate in series, the wider one's full width starting at the lvtn edge
    stack = L + RULES.vt_sd_space + 0.015
    # where gates of two widths share a contact, the wider one's full width runs sd_width past its
    # gate and still clears the narrower gate
    step = RULES.sd_width + RULES.poly_difftap_space + L - pitch
    delay = (L_DELAY - L) / 2

    x = {}

    def place(position, plan):
        for name, offset in plan:
            position = round(position + offset, 4)
            x[name] = position
        return position

    # the B pad needs 0.02 um more than a step from the A gate; the first gap holds ck1's step around the
    # I1 pad
    end = place(RULES.difftap_space / 2 + reach, [
        ("nd", 0), ("mn1", pitch), ("v1", pitch), ("mn2", step + 0.02), ("data", pitch), ("mn7", step),
        ("mn8", stack), ("m", pitch), ("mn11", step), ("g1", pitch), ("mn12", step), ("mb", step), ("mn10", pitch),
        ("mn9", stack), ("db", step), ("mn14", pitch), ("v2", pitch),
        ("ck1", gap + 0.12), ("mn3", pitch), ("v3", pitch), ("mn4", pitch + delay), ("ckd", pitch + delay),
    ])
    # SCB's pad sits on pin column 15
    place(tpl.pin_x(15) - 3 * pitch, [
        ("g3", 0), ("mn5", pitch), ("ckb", pitch), ("mn6", pitch), ("g2", pitch), ("mn13", step), ("q", pitch),
    ])
    right = SITES * tpl.width - RULES.difftap_space / 2 - reach
    if x["g3"] - end < gap - 1e-9 or x["q"] > right + 1e-9:
        raise ValueError(f"cpff_1: the islands do not fit {SITES} sites")
    return x


def _island(c, items, rows, kind, licons):
    """Diffusion of one island, a rectangle a gate; items are ("c", x) contact columns and ("g", x, w, l, name)
    gates, and rows(gate) gives the rows of a gate's diffusion.

    Returns each contact column's li1 span over its licons, which the gates beside it set, and adds the centre
    of every licon to licons.
    """
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    end = RULES.licon_diff_end_enclosure
    li_end = RULES.licon_li_enclosure[1]

    # a wider gate's rectangle stops short of the narrower gate across the contact, and in a stack at
    # the narrower gate's threshold implant edge
    def stop(i, side):
        column = items[i + side]
        if column[0] == "g":
            mine, theirs = rows(items[i]), rows(column)
            if theirs[0] <= mine[0] and mine[1] <= theirs[1]:
                return column[1]
            lvt = (items[i][4] in LVT, column[4] in LVT)
            clearance = RULES.vt_gate_enclosure if lvt == (False, True) else RULES.poly_difftap_space
            return column[1] - side * (column[3] / 2 + clearance)
        beyond = i + 2 * side
        if 0 <= beyond < len(items) and items[beyond][2] < items[i][2]:
            return items[beyond][1] - side * (items[beyond][3] / 2 + RULES.poly_difftap_space)
        return column[1] + side * reach

    spans = {}
    for i, item in enumerate(items):
        if item[0] == "g":
            c.rect("diff", stop(i, -1), rows(item)[0], stop(i, 1), rows(item)[1])
            continue
        beside = [items[j] for j in (i - 1, i + 1) if 0 <= j < len(items)]
        y0 = max(rows(gate)[0] for gate in beside)
        y1 = min(rows(gate)[1] for gate in beside)
        stack = c.licon_column(item[1], y0 + end, y1 - end)
        if not stack:
            least = RULES.licon_width + 2 * end
            narrow = min(beside, key=lambda gate: gate[2])
            raise DrawError(f"{c.name}: the {kind}fet of {narrow[4]} is {narrow[2]:g} um wide, and a contact "
                            f"beside it needs at least {least:g} um")
        spans[item[1]] = (stack[0][1] - li_end, stack[-1][3] + li_end)
        licons.extend(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2) for box in stack)
    return spans


def draw(tpl):
    c = Canvas("cpff_1", SITES, tpl)
    c.frame()
    x = _columns(tpl)
    h, w = tpl.height, c.width
    li = RULES.li_width / 2
    space = RULES.li_space
    half_mcon = RULES.mcon_width / 2
    ext = RULES.gate_extension
    vgnd_y = (tpl["vgnd.bottom"] + tpl["vgnd.top"]) / 2
    row = tpl.pin_y

    # the gated pfets sit low, so that an hvtp strip the full width of the cell fits above them
    gated_top = h - RULES.vt_width - RULES.vt_gate_enclosure

    def top(name):
        return gated_top if name in GATED else P_TOP

    def island(kind, *parts):
        items = []
        for part in parts:
            if part in W:
                width = W[part][0 if kind == "n" else 1]
                items.append(("g", x[part], width, L_DELAY if part == "mn4" else L, part))
            else:
                items.append(("c", x[part]))
        if kind == "n":
            def rows(gate):
                bottom = N_BOTTOM if gate[4] in LVT else N_BOTTOM_STD
                return bottom, bottom + gate[2]
        else:
            ceiling = top(next(part for part in parts if part in W))
            rows = lambda gate: (ceiling - gate[2], ceiling)
        return _island(c, items, rows, kind, diffusion_contacts)

    # active
    diffusion_contacts = []
    n, p = {}, {}
    n.update(island("n", "nd", "mn1", "v1", "mn2", "data", "mn7", "mn8", "m", "mn11", "g1", "mn12", "mb", "mn10",
                    "mn9", "db", "mn14", "v2"))
    n.update(island("n", "ck1", "mn3", "v3", "mn4", "ckd"))
    n.update(island("n", "g3", "mn5", "ckb", "mn6", "g2", "mn13", "q"))
    p.update(island("p", "nd", "mn1", "v1", "mn2", "data"))
    p.update(island("p", "m", "mn11", "g1", "mn12", "mb"))
    p.update(island("p", "db", "mn14", "v2"))
    p.update(island("p", "ck1", "mn3", "v3", "mn4", "ckd"))
    p.update(island("p", "g3", "mn5", "mn6", "g2", "mn13", "q"))

    def strip(column, y0, y1, shift=0.0):
        return c.rect("li1", x[column] - li + shift, y0, x[column] + li + shift, y1)

    def bar(x0, x1, y):
        return c.rect("li1", x0, y - li, x1, y + li)

    # sources: gated nfets to the VGND track, vigilant nfets to GND, pfets to VPWR
    for column in ("v1", "v2", "v3"):
        strip(column, min(vgnd_y - half_mcon, n[x[column]][0]), n[x[column]][1])
        c.mcon(x[column], vgnd_y)
    for column in ("g1", "g2", "g3"):
        strip(column, 0, n[x[column]][1])
    for column in ("v1", "g1", "v2", "v3", "g2"):
        strip(column, p[x[column]][0], h)

    contacts = []

    def pad(cx, cy, poly_upright=True, li_upright=True):
        """Poly contact with its poly and li1 pads, each long in y where upright."""
        contacts.append((cx, cy))
        half = RULES.licon_width / 2
        short, long = RULES.licon_poly_enclosure
        dx, dy = (short, long) if poly_upright else (long, short)
        c.licon(cx, cy)
        poly = c.rect("poly", cx - half - dx, cy - half - dy, cx + half + dx, cy + half + dy)
        short, long = RULES.licon_li_enclosure
        dx, dy = (short, long) if li_upright else (long, short)
        return poly, c.rect("li1", cx - half - dx, cy - half - dy, cx + half + dx, cy + half + dy)

    def bottom(name):
        return N_BOTTOM if name in LVT else N_BOTTOM_STD

    def gate(name, y0=None, y1=None):
        wn, wp = W[name]
        low = bottom(name) - ext if y0 is None else y0
        high = (top(name) + ext if wp else bottom(name) + wn + ext) if y1 is None else y1
        return c.gate(x[name], low, high, L_DELAY if name == "mn4" else L)

    def poly_bar(x0, x1, y, upright=True):
        """Poly from a gate column at x0 to its pad at (x1, y), as tall as the pad."""
        short, long = RULES.licon_poly_enclosure
        half = RULES.licon_width / 2 + (long if upright else short)
        return c.rect("poly", min(x0, x1), y - half, max(x0, x1), y + half)

    # gates
    for name in ("mn1", "mn2", "mn11", "mn12", "mn14", "mn3", "mn4", "mn5", "mn6", "mn13"):
        gate(name)

    # D on the A gate, its pad pushed onto the nd column, clear of B's wide diffusion, and carried right
    # to pin column 1
    d_y = row(3)
    poly_bar(x["nd"], x["mn1"], d_y)
    _, pad_d = pad(x["nd"], d_y, li_upright=False)
    pin_d = c.rect("li1", pad_d[0], pad_d[1], tpl.pin_x(1) + half_mcon, pad_d[3])

    # nd: the n and p drains join on met1, and the p drain comes down to the B pad
    b_y = 1.69
    _, pad_b = pad(x["mn2"] - 0.005, b_y, li_upright=False)
    nd_via = 0.955
    strip("nd", n[x["nd"]][0], nd_via + half_mcon)
    strip("nd", b_y - li, p[x["nd"]][1])
    bar(x["nd"] - li, pad_b[2], b_y)
    nd_up = 1.9
    c.mcon_pad(x["nd"], nd_via, along="y")
    c.mcon_pad(x["nd"], nd_up, along="y")
    c.rect("met1", x["nd"] - RULES.m1_width / 2, nd_via, x["nd"] + RULES.m1_width / 2, nd_up)

    # data: drains joined on met1, which branches right into the data strap
    data_low = max(n[x["data"]][1] - half_mcon, nd_via)
    data_high = p[x["data"]][0] + half_mcon
    strip("data", n[x["data"]][0], data_low + half_mcon)
    strip("data", p[x["data"]][0], p[x["data"]][1])
    c.mcon_pad(x["data"], data_low, along="y")
    c.mcon_pad(x["data"], data_high, along="y")
    c.rect("met1", x["data"] - RULES.m1_width / 2, data_low, x["data"] + RULES.m1_width / 2, data_high)

    # N1, N2, N3 and N4, their gates brought up into the empty space above the pass stacks
    # N1's and N2's pads lean away from N3 and N4 by all that poly spacing leaves, so that their npc
    # keeps its spacing to the B and C covers
    n1_x, n2_x = x["mn7"] + 0.16, x["mn9"] - 0.16
    n3_x, n4_x = x["mn8"] - 0.205, x["mn10"] + 0.215
    # their pads clear the wide diffusion of N3 and N4, and their li1 comes down to the CK strap; CK's pin
    # is N1's li1, carried onto pin column 3
    pass_y = 1.65
    for name, cx in (("mn7", n1_x), ("mn9", n2_x)):
        gate(name, y1=pass_y)
        _, pad_pass = pad(cx, pass_y)
        reach_ck = c.rect("li1", pad_pass[0], STRAP_CK - half_mcon - RULES.licon_li_enclosure[1], pad_pass[2],
                          pad_pass[3])
        if name == "mn7":
            pin_ck = [reach_ck, c.rect("li1", pad_pass[0], row(3) - half_mcon, tpl.pin_x(3) + half_mcon,
                                       row(3) + half_mcon)]
    for name, cx in (("mn8", n3_x), ("mn10", n4_x)):
        gate(name, y1=STRAP_CK_B + L / 2)
        poly_bar(cx, x[name], STRAP_CK_B)
        pad(cx, STRAP_CK_B)

    # latch: C1's pad (mb) high and C2's pad (m) low; m steps left around C1's pad, mb right around C2's
    c1_y, c2_y = 2.15, 1.65
    _, pad_c1 = pad(x["mn11"], c1_y)
    _, pad_c2 = pad(x["mn12"], c2_y)
    m, mb = x["m"], x["mb"]
    m_step = m - (pad_c1[0] - space - li)
    strip("m", n[m][0], c2_y + li)
    bar(m - li, pad_c2[2], c2_y)
    strip("m", c2_y - li, p[m][0] + 2 * li, -m_step)
    strip("m", p[m][0], p[m][1])
    mb_step = pad_c2[2] + space + li - mb
    strip("mb", n[mb][0], n[mb][1])
    strip("mb", n[mb][0], c1_y + li, mb_step)
    bar(pad_c1[0], mb + li + mb_step, c1_y)
    strip("mb", c1_y - li, p[mb][1])

    # data_b joins straight; C's pad is pushed onto the free VGND column
    strip("db", n[x["db"]][0], p[x["db"]][1])
    c_y = 1.77
    poly_bar(x["mn14"], x["v2"], c_y)
    pad(x["v2"], c_y)

    # I1 and I2 on their own gates; ck1 steps into the first gap around I1's pad, ckd into the second
    ck_y, ck1_y = STRAP_CK, 1.85
    _, pad_i1 = pad(x["mn3"], ck_y)
    _, pad_i2 = pad(x["mn4"], ck1_y)
    ck1, ckd = x["ck1"], x["ckd"]
    # ck1 keeps more than the li1 spacing from the CK pad, since it swings against CK
    apart = space + 0.12
    ck1_low = pad_i1[1] - apart - li
    ck1_side = pad_i1[0] - apart - li
    strip("ck1", n[ck1][0], ck1_low + li)
    bar(ck1_side - li, ck1 + li, ck1_low)
    c.rect("li1", ck1_side - li, ck1_low - li, ck1_side + li, ck1_y + li)
    bar(ck1_side - li, pad_i2[2], ck1_y)
    strip("ck1", ck1_y - li, p[ck1][1])

    ckd_low = pad_i2[1] - space - li
    ckd_high = pad_i2[3] + space + li
    ckd_side = pad_i2[2] + space + li
    strip("ckd", n[ckd][0], ckd_low + li)
    bar(ckd - li, ckd_side + li, ckd_low)
    c.rect("li1", ckd_side - li, ckd_low - li, ckd_side + li, ckd_high + li)
    bar(ckd - li, ckd_side + li, ckd_high)
    strip("ckd", ckd_high - li, p[ckd][1])

    # MN5's gate comes out into the second gap under g3, where ckd meets it
    mn5_pad_x = ckd_side + 0.18
    c.rect("poly", mn5_pad_x, tpl.gate_y - L / 2, x["mn5"], tpl.gate_y + L / 2)
    _, pad_mn5 = pad(mn5_pad_x, tpl.gate_y, poly_upright=False, li_upright=False)
    c.rect("li1", ckd_side - li, pad_mn5[1], pad_mn5[2], pad_mn5[3])

    # ck_b: the nfet drain steps left under the SCB pad, climbs MN5's column and meets the pfet drain at g3
    scb_y = row(4) + 0.07
    _, pad_scb = pad(x["mn6"], scb_y)
    ck_b_low = pad_scb[1] - space - li
    strip("ckb", n[x["ckb"]][0], ck_b_low + li)
    bar(x["mn5"] - li, x["ckb"] + li, ck_b_low)
    strip("mn5", ck_b_low - li, STRAP_CK_B + li)
    bar(x["g3"] - li, x["mn5"] + li, STRAP_CK_B)
    strip("g3", STRAP_CK_B - li, p[x["g3"]][1])

    # Q: MN13's pad sits just right of its gate, clear of the SCB pad, and the Q strip steps right
    # around it onto pin column 17
    q_y = 1.7
    q = x["q"]
    q_pad_x = x["mn13"] + 0.015
    _, pad_q = pad(q_pad_x, q_y)
    q_low = pad_q[1] - space - li
    q_high = pad_q[3] + space + li
    q_side = tpl.pin_x(17)
    strip("q", n[q][0], q_low + li)
    bar(q - li, q_side + li, q_low)
    pin_q_side = c.rect("li1", q_side - li - RULES.grid, q_low - li, q_side + li + RULES.grid, q_high + li)
    bar(q - li, q_side + li, q_high)
    pin_q = strip("q", q_high - li, p[q][1])

    # met1 straps, each from its first pad to its last
    def strap(y, x0, x1):
        return c.rect("met1", x0, y - RULES.m1_width / 2, x1, y + RULES.m1_width / 2)

    # the CK strap is part of the pin, so that a router meets it on met1 rather than an obstruction
    ck_metal = [c.mcon_pad(cx, STRAP_CK, along="y") for cx in (n1_x, n2_x, x["mn3"])]
    ck_metal.append(strap(STRAP_CK, n1_x, x["mn3"]))
    c.mcon_pad(x["v2"], STRAP_DATA)
    strap(STRAP_DATA, x["data"], x["v2"])
    for cx in (n3_x, n4_x, x["g3"]):
        c.mcon_pad(cx, STRAP_CK_B)
    strap(STRAP_CK_B, n3_x, x["g3"])
    c.mcon_pad(mb, STRAP_MB)
    c.mcon_pad(q_pad_x, q_y, along="y")
    strap(STRAP_MB, mb, q_pad_x + RULES.m1_width / 2)
    c.rect("met1", q_pad_x - RULES.m1_width / 2, q_y, q_pad_x + RULES.m1_width / 2, STRAP_MB + RULES.m1_width / 2)

    # npc over every poly contact; covers closer than the npc spacing become one box, which must keep
    # clear of every diffusion contact
    reach = RULES.licon_width / 2 + RULES.npc_licon_enclosure
    clear = RULES.licon_width / 2 + 0.09
    cut = [(cx - clear, cy - clear, cx + clear, cy + clear) for cx, cy in diffusion_contacts]
    covers = [(cx - reach, cy - reach, cx + reach, cy + reach) for cx, cy in contacts]
    merging = True
    while merging:
        merging = False
        for a, b in itertools.combinations(covers, 2):
            dx = max(b[0] - a[2], a[0] - b[2], 0)
            dy = max(b[1] - a[3], a[1] - b[3], 0)
            if math.hypot(dx, dy) >= RULES.npc_space - 1e-9:
                continue
            box = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
            hit = [k for k in cut if k[0] < box[2] and box[0] < k[2] and k[1] < box[3] and box[1] < k[3]]
            if hit:
                raise DrawError(f"cpff_1: the npc over {a[:2]} and {b[:2]} would reach a diffusion contact")
            covers = [cover for cover in covers if cover not in (a, b)] + [box]
            merging = True
            break
    for box in covers:
        c.rect("npc", *box)
    # the cover of the D pad runs to the cell edge and up through the gate row, where it meets a
    # neighbour's gate-row band
    c.rect("npc", 0, d_y - reach, x["nd"] + reach, tpl.gate_y + reach)

    # implants: nsdm below the template edge, psdm over each pfet island and along the top edge
    edge, over = tpl["well.implant_edge"], tpl["well.implant_overhang"]
    margin = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0] + RULES.difftap_implant_enclosure
    c.rect("nsdm", 0, -over, w, edge)
    band = h - RULES.implant_width + 0.02
    c.rect("psdm", 0, band, w, h + over)
    # islands closer than the implant spacing share their psdm
    islands = [("nd", "data", ("mn1", "mn2")), ("m", "mb", ("mn11", "mn12")), ("db", "v2", ("mn14",)),
               ("ck1", "ckd", ("mn3", "mn4")), ("g3", "q", ("mn5", "mn6", "mn13"))]
    for i, (first, last, gates) in enumerate(islands):
        bottom = min(top(name) - W[name][1] for name in gates) - RULES.difftap_implant_enclosure
        x0 = 0 if i == 0 else x[first] - margin
        x1 = w if i == len(islands) - 1 else x[last] + margin
        if i + 1 < len(islands) and x[islands[i + 1][0]] - margin - x1 < RULES.implant_space:
            x1 = x[islands[i + 1][0]] - margin
        c.rect("psdm", x0, bottom, x1, band)

    # lvtn over the gated nfets, N1 and N2, and hvtp over the latch, NOR and Q pfets, each joined by a
    # strip along the cell edge so that the row above or below meets it across the whole width
    vt = RULES.vt_gate_enclosure
    side = vt + L / 2
    lvt_top = N_BOTTOM + max(W[name][0] for name in GATED) + vt
    c.threshold("gated", "n", 0, 0, w, N_BOTTOM_STD - vt)
    c.threshold("gated", "n", 0, 0, x["mn7"] + side, lvt_top)
    c.threshold("gated", "n", x["mn9"] - side, 0, x["mn4"] + L_DELAY / 2 + vt, lvt_top)
    c.threshold("vigilant", "p", 0, h - RULES.vt_width, w, h)
    c.threshold("vigilant", "p", x["mn11"] - side, P_TOP - max(W["mn11"][1], W["mn12"][1]) - vt,
                x["mn12"] + side, h)
    c.threshold("vigilant", "p", x["mn5"] - side, P_TOP - W["mn13"][1] - vt, w, h)

    c.pin("D", "li1", pin_d)
    c.pin("CK", "li1", *pin_ck)
    for box in ck_metal:
        c.rect("met1.pin", *box)
        c.pins.append(("CK", "met1", box))
    c.pin("SCB", "li1", pad_scb)
    c.pin("Q", "li1", pin_q, pin_q_side)
    return c
