from ignis.cells import cell
from ignis.layout.draw import Canvas, DrawError
from ignis.layout.rules import RULES

SITES = cell("cpff_1").sites

L = 0.15
L_DELAY = 0.4
P_TOP = 3.05
PSDM_RAISED = 2.285

# nfet and pfet width of each gate column, named after its nfet
W = {
    "mn2": (0.42, 0.64), "mn7": (0.64, None), "mn8": (0.64, None), "mn11": (0.42, 0.42), "mn12": (0.42, 0.42),
    "mn10": (0.64, None), "mn9": (0.64, None), "mn1": (0.42, 0.64), "mn13": (0.64, 0.99), "mn6": (0.42, 0.84),
    "mn5": (0.42, 0.84), "mn4": (0.42, 0.64), "mn3": (0.42, 0.64),
}
DELAY = ("mn3", "mn4")


def _columns(tpl):
    pitch = RULES.licon_width / 2 + RULES.gate_licon_space + L / 2
    delay = RULES.licon_width / 2 + RULES.gate_licon_space + L_DELAY / 2
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    gap = 2 * reach + RULES.difftap_space
    stack = L + RULES.vt_sd_space
    # where gates of two widths share a contact, the wider one's full width runs sd_width past its
    # gate and still clears the narrower gate
    step = RULES.sd_width + RULES.poly_difftap_space + L - pitch

    x = {}

    def place(position, plan):
        for name, offset in plan:
            position = round(position + offset, 4)
            x[name] = position

    place(RULES.difftap_space / 2 + reach, [
        ("vgnd_l", 0), ("mn2", pitch), ("data", pitch), ("mn7", step), ("mn8", stack), ("m", step),
        ("mn11", pitch), ("gnd_b", pitch), ("mn12", pitch), ("mb", pitch), ("mn10", step), ("mn9", stack),
        ("data_b", step), ("mn1", pitch), ("vgnd_r", pitch),
    ])
    # Q and the I1 gate sit on li1 columns 10 and 16, which hold their pins
    place(tpl.pin_x(10), [
        ("q", 0), ("mn13", pitch), ("gnd_c", step), ("mn6", pitch), ("ck_b", pitch), ("mn5", pitch), ("gnd_d", pitch),
    ])
    place(tpl.pin_x(16) - 3 * delay, [("ckd", 0), ("mn4", delay), ("vgnd_a", delay), ("mn3", delay), ("ck1", delay)])
    right = SITES * tpl.width - RULES.difftap_space / 2 - reach
    if x["q"] - x["vgnd_r"] < gap - 1e-9 or x["ckd"] - x["gnd_d"] < gap - 1e-9 or x["ck1"] > right + 1e-9:
        raise ValueError(f"cpff_1: the islands do not fit {SITES} sites")
    return x


def _island(c, items, rows):
    """Diffusion of one island, a rectangle a gate; items are ("c", x) contact columns and ("g", x, w, l, name)
    gates, and rows(w) gives the rows of a gate w wide.

    Returns each contact column's li1 span over its licons, which the narrower gate beside it sets.
    """
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    end = RULES.licon_diff_end_enclosure
    li_end = RULES.licon_li_enclosure[1]

    # a wider gate's rectangle stops short of the narrower gate across the contact
    def stop(i, side):
        column = items[i + side]
        if column[0] == "g":
            return column[1]
        beyond = i + 2 * side
        if 0 <= beyond < len(items) and items[beyond][2] < items[i][2]:
            return items[beyond][1] - side * (items[beyond][3] / 2 + RULES.poly_difftap_space)
        return column[1] + side * reach

    spans = {}
    for i, item in enumerate(items):
        if item[0] == "g":
            c.rect("diff", stop(i, -1), rows(item[2])[0], stop(i, 1), rows(item[2])[1])
            continue
        narrow = min((items[j] for j in (i - 1, i + 1) if 0 <= j < len(items)), key=lambda gate: gate[2])
        y0, y1 = rows(narrow[2])
        stack = c.licon_column(item[1], y0 + end, y1 - end)
        if not stack:
            least = RULES.licon_width + 2 * end
            raise DrawError(f"{c.name}: {narrow[4]} is {narrow[2]:g} um wide, and a contact beside it needs "
                            f"at least {least:g} um")
        spans[item[1]] = (stack[0][1] - li_end, stack[-1][3] + li_end)
    return spans


def draw(tpl):
    c = Canvas("cpff_1", SITES, tpl)
    c.frame()
    x = _columns(tpl)
    h, w = tpl.height, c.width
    li = RULES.li_width / 2
    space = RULES.li_space
    half_mcon = RULES.mcon_width / 2
    reach = RULES.licon_width / 2 + RULES.licon_difftap_enclosure[0]
    vgnd_y = (tpl["vgnd.bottom"] + tpl["vgnd.top"]) / 2
    row = tpl.pin_y

    # CK runs on a poly bus under the nfets, half a poly space in from the row edge so that it keeps
    # its space to the bus of the mirrored row
    bus = (RULES.poly_space / 2, RULES.poly_space / 2 + RULES.poly_width)
    n_bottom = bus[1] + RULES.poly_space + RULES.gate_extension

    # the gated pfets sit low, so that an hvtp strip the full width of the cell fits above them
    gated_top = h - RULES.vt_width - RULES.vt_gate_enclosure

    def island(kind, *parts, top=P_TOP):
        items = []
        for part in parts:
            if part in W:
                width = W[part][0 if kind == "n" else 1]
                items.append(("g", x[part], width, L_DELAY if part in DELAY else L, f"the {kind}fet of {part}"))
            else:
                items.append(("c", x[part]))
        rows = (lambda w: (n_bottom, n_bottom + w)) if kind == "n" else (lambda w: (top - w, top))
        return _island(c, items, rows)

    # active
    n, p = {}, {}
    n.update(island("n", "vgnd_l", "mn2", "data", "mn7", "mn8", "m", "mn11", "gnd_b", "mn12", "mb", "mn10", "mn9",
                    "data_b", "mn1", "vgnd_r"))
    n.update(island("n", "q", "mn13", "gnd_c", "mn6", "ck_b", "mn5", "gnd_d"))
    n.update(island("n", "ckd", "mn4", "vgnd_a", "mn3", "ck1"))
    p.update(island("p", "vgnd_l", "mn2", "data", top=gated_top))
    p.update(island("p", "m", "mn11", "gnd_b", "mn12", "mb"))
    p.update(island("p", "data_b", "mn1", "vgnd_r", top=gated_top))
    p.update(island("p", "q", "mn13", "gnd_c", "mn6", "mn5", "gnd_d"))
    p.update(island("p", "ckd", "mn4", "vgnd_a", "mn3", "ck1", top=gated_top))

    def strip(column, y0, y1, shift=0.0):
        return c.rect("li1", x[column] - li + shift, y0, x[column] + li + shift, y1)

    # sources: gated nfets to the VGND track, vigilant nfets to GND, pfets to VPWR
    for column in ("vgnd_l", "vgnd_r", "vgnd_a"):
        strip(column, vgnd_y - half_mcon, n[x[column]][1])
        c.mcon(x[column], vgnd_y)
    for column in ("gnd_b", "gnd_c", "gnd_d"):
        strip(column, 0, n[x[column]][1])
    for column in ("vgnd_l", "gnd_b", "vgnd_r", "gnd_c", "vgnd_a"):
        strip(column, p[x[column]][0], h)

    # drains
    for column in ("data", "m", "mb", "data_b", "q", "ck_b", "ckd", "ck1"):
        strip(column, *n[x[column]])
    for column in ("data", "m", "mb", "data_b", "q", "gnd_d", "ckd", "ck1"):
        strip(column, *p[x[column]])

    # gates, with N1, N2 and I1 down to the CK bus
    ext = RULES.gate_extension
    n_low = n_bottom - ext
    for name in ("mn7", "mn9"):
        c.gate(x[name], bus[0], n_bottom + W[name][0] + ext, L)
    for name in ("mn11", "mn12", "mn13", "mn6", "mn5"):
        c.gate(x[name], n_low, P_TOP + ext, L)
    for name in ("mn2", "mn1", "mn4"):
        c.gate(x[name], n_low, gated_top + ext, L_DELAY if name in DELAY else L)
    c.gate(x["mn3"], bus[0], gated_top + ext, L_DELAY)
    c.rect("poly", x["mn7"] - L / 2, bus[0], x["mn3"] + L_DELAY / 2, bus[1])

    contacts = []

    def contact(cx, cy, upright=True):
        contacts.append((cx, cy))
        return c.poly_contact(cx, cy, upright)

    # data inverter gate, its pad pushed towards the free source column
    mn2_x = x["data"] - 2 * li - space
    contact(mn2_x, tpl.gate_y)
    strip("data", n[x["data"]][1], p[x["data"]][0])

    # N3 and N4 gates, contacted above the ends of N1 and N2 where psdm is high
    margin = reach + RULES.difftap_implant_enclosure
    inset = margin + RULES.poly_licon_psdm_space + RULES.licon_width / 2
    pass_y = 2.06
    pass_pads = []
    for name, cx in (("mn8", x["data"] + inset), ("mn10", x["data_b"] - inset)):
        _, pad = contact(cx, pass_y)
        c.gate(x[name], n_low, pad[3], L)
        c.rect("poly", min(cx, x[name]), pad[1], max(cx, x[name]), pad[3])
        pass_pads.append(pad)

    # latch: m to the C2 gate low, mb to the C1 gate high; the m strip steps left around the C1 pad
    low = n_bottom + W["mn10"][0] + RULES.poly_licon_difftap_space + RULES.licon_width / 2
    high = 1.98
    _, pad_c1 = contact(x["mn11"], high)
    contact(x["mn12"], low)
    m = x["m"]
    jog = m + li - (pad_c1[0] - space)
    top = pad_c1[3] + space
    strip("m", n[m][1], low + li)
    c.rect("li1", m - li - jog, low - li, x["mn12"], low + li)
    strip("m", low - li, top + 2 * li, -jog)
    c.rect("li1", m - li - jog, top, m + li, top + 2 * li)
    strip("m", top, p[m][0])
    mb = x["mb"]
    bend = x["mn12"] + 2 * li + space - mb
    c.rect("li1", mb - li, n[mb][0], mb + li + bend, n[mb][1])
    strip("mb", n[mb][0], high + li, bend)
    c.rect("li1", x["mn11"], high - li, mb + li + bend, high + li)
    strip("mb", high - li, p[mb][0])

    # D, its pad one grid step short of holding an mcon on column 8 beside the data_b via, and
    # carried to column 9
    d_x = tpl.pin_x(8) - half_mcon + RULES.licon_width / 2 + RULES.licon_li_enclosure[1] + RULES.grid
    poly_d, pad_d = contact(d_x, row(3), upright=False)
    c.rect("poly", x["mn1"], poly_d[1], d_x, poly_d[3])
    pin_d = c.rect("li1", pad_d[0], row(3) - li, tpl.pin_x(9) + half_mcon, row(3) + li)

    # mb runs under the N4 pad to the Q driver, whose gate comes out under the Q strip
    mb_y = pass_pads[1][1] - space - li
    mb_x = x["mn1"] + L / 2 + RULES.poly_space + RULES.licon_width / 2 + RULES.licon_poly_enclosure[1]
    mb_pad_y = poly_d[3] + RULES.poly_space + RULES.licon_width / 2 + RULES.licon_poly_enclosure[0]
    _, pad_mb = contact(mb_x, mb_pad_y, upright=False)
    c.rect("li1", mb - li + bend, mb_y - li, pad_mb[2], mb_y + li)
    c.rect("poly", mb_x, mb_pad_y - L / 2, x["mn13"], mb_pad_y + L / 2)

    # data_b joins its drains on met1, which leaves li1 free for mb
    db = x["data_b"]
    short, wide = RULES.mcon_m1_enclosure
    n_via = tpl["vgnd.top"] + RULES.m1_space + wide + half_mcon
    p_via = mb_y + li + space + half_mcon
    strip("data_b", n[db][1], n_via + half_mcon)
    strip("data_b", p_via - half_mcon, p[db][0])
    c.mcon_pad(db, n_via, along="y")
    via_top = c.mcon_pad(db, p_via, along="y")[3]
    c.rect("met1", db - half_mcon - short, n_via, db + half_mcon + short, p_via)
    strap = c.mcon_pad(mn2_x, tpl.gate_y)
    c.rect("met1", strap[0], tpl.gate_y - RULES.m1_width / 2, db, tpl.gate_y + RULES.m1_width / 2)

    # Q
    q_strip = strip("q", n[x["q"]][0], p[x["q"]][1])

    # SCB, carried left onto column 11
    _, pad_scb = contact(x["mn6"], tpl.gate_y)
    pin_scb = c.rect("li1", tpl.pin_x(11) - half_mcon, tpl.gate_y - li, pad_scb[2], tpl.gate_y + li)

    # ck_b: the nfet drain climbs past the SCB pad to the pfet drain; the strap from N3 and N4 passes
    # over the data_b via, then drops between Q's rows 5 and 6
    strap_y = via_top + RULES.m1_space + RULES.m1_width / 2
    landing_y = (row(5) + row(6)) / 2
    cb, rise = x["ck_b"], x["mn5"]
    jog_y = n[x["gnd_d"]][1] + space
    strip("ck_b", n[cb][1], jog_y + 2 * li)
    c.rect("li1", cb - li, jog_y, rise + li, jog_y + 2 * li)
    c.rect("li1", rise - li, jog_y, rise + li, landing_y + li)
    c.rect("li1", rise - li, landing_y - li, x["gnd_d"] + li, landing_y + li)
    for pad in pass_pads:
        landing = c.mcon_pad((pad[0] + pad[2]) / 2, pad[3] - half_mcon, along="y")
        c.rect("met1", landing[0], landing[1], landing[2], strap_y + RULES.m1_width / 2)
    c.mcon_pad(x["gnd_d"], landing_y)
    drop = db + half_mcon + short + RULES.m1_space
    bar = RULES.m1_width / 2
    c.rect("met1", (pass_pads[0][0] + pass_pads[0][2]) / 2, strap_y - bar, drop + 2 * bar, strap_y + bar)
    c.rect("met1", drop, landing_y - bar, drop + 2 * bar, strap_y + bar)
    c.rect("met1", drop, landing_y - bar, x["gnd_d"], landing_y + bar)

    # ckd to the NOR, its gate brought out into the gap between the islands
    ckd_x = x["ckd"] - reach - RULES.difftap_space / 2
    _, pad_ckd = contact(ckd_x, tpl.gate_y)
    c.rect("poly", x["mn5"], tpl.gate_y - L / 2, ckd_x, tpl.gate_y + L / 2)
    c.rect("li1", pad_ckd[0], pad_ckd[1], x["ckd"], pad_ckd[3])
    strip("ckd", n[x["ckd"]][1], p[x["ckd"]][0])

    # I1 and I2, contacted on their long gates
    ck1_y = 1.80
    contact(x["mn4"], ck1_y)
    c.rect("li1", x["mn4"], ck1_y - li, x["ck1"], ck1_y + li)
    strip("ck1", n[x["ck1"]][1], p[x["ck1"]][0])
    _, pin_ck = contact(x["mn3"], row(3))

    # npc of the left contact runs to the cell edge, where it meets a neighbour's gate-row band
    c.npc_cover(contacts)
    npc = RULES.licon_width / 2 + RULES.npc_licon_enclosure
    c.rect("npc", 0, tpl.gate_y - npc, mn2_x + npc, tpl.gate_y + npc)

    # psdm starts at the template edge at both sides and over the NOR, just under the low pfets,
    # and higher over the latch, so that the poly contacts there fit
    edge, over = tpl["well.implant_edge"], tpl["well.implant_overhang"]
    under_gated = gated_top - W["mn2"][1] - RULES.difftap_implant_enclosure
    profile = [
        (0, edge), (x["data"] + margin, PSDM_RAISED), (x["data_b"] - margin, under_gated), (x["q"] - margin, edge),
        (x["gnd_d"] + margin, under_gated), (w - RULES.implant_width, edge), (w, None),
    ]
    c.rect("nsdm", 0, -over, w, edge)
    c.rect("psdm", 0, PSDM_RAISED, w, h + over)
    for (x0, y), (x1, _) in zip(profile, profile[1:]):
        if y < PSDM_RAISED:
            c.rect("psdm", x0, y, x1, PSDM_RAISED)
        if y > edge:
            c.rect("nsdm", x0, edge, x1, y)

    # lvtn over the gated nfets, N1 and N2, and hvtp over the latch and NOR pfets, each joined by a
    # strip along the cell edge so that the row above or below meets it across the whole width
    vt = RULES.vt_gate_enclosure
    side = vt + L / 2
    lvt_top = n_bottom + W["mn7"][0] + vt
    c.threshold("gated", "n", 0, 0, w, n_bottom - vt)
    c.threshold("gated", "n", 0, 0, x["mn7"] + side, lvt_top)
    c.threshold("gated", "n", x["mn9"] - side, 0, (x["vgnd_r"] + x["q"]) / 2, lvt_top)
    c.threshold("gated", "n", ckd_x, 0, w, n_bottom + W["mn4"][0] + vt)
    c.threshold("vigilant", "p", 0, h - RULES.vt_width, w, h)
    c.threshold("vigilant", "p", x["mn11"] - side, P_TOP - W["mn11"][1] - vt, x["mn12"] + side, h)
    c.threshold("vigilant", "p", x["mn13"] - side, P_TOP - W["mn13"][1] - vt, ckd_x, h)

    c.pin("D", "li1", pin_d)
    c.pin("CK", "li1", pin_ck)
    c.pin("SCB", "li1", pin_scb, pad_scb)
    c.pin("Q", "li1", q_strip)
    return c
