"""gdstk primitives on the ignis_unit template."""

import itertools
import math
from pathlib import Path

import gdstk

from ignis import files
from ignis.layout.rules import RULES
from ignis.template import Template

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "areaid.sc": (81, 4),
    "prBoundary": (235, 4),
}

# kit devices the generators can draw: kind and threshold implant
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", None),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", "lvtn"),
    "sky130_fd_pr__pfet_01v8": ("p", None),
    "sky130_fd_pr__pfet_01v8_hvt": ("p", "hvtp"),
}

SUPPLIES = ("VPWR", "VGND", "GND")


def snap(value: float) -> float:
    grid = RULES.grid
    return round(round(value / grid) * grid, 4)


class DrawError(ValueError):
    """A generator's own value that cannot be drawn, as against a template value that leaves no room."""


class Canvas:
    """One cell of a whole number of sites, drawn in um."""

    def __init__(self, name: str, sites: int, template: Template):
        self.name = name
        self.tpl = template
        self.sites = sites
        self.width = snap(sites * template.width)
        self.height = template.height
        self.cell = gdstk.Cell(name)
        self.pins = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def square(self, layer, x, y, size):
        half = size / 2
        return self.rect(layer, x - half, y - half, x + half, y + half)

    # contacts

    def licon(self, x, y):
        return self.square("licon", x, y, RULES.licon_width)

    def mcon(self, x, y):
        return self.square("mcon", x, y, RULES.mcon_width)

    def licon_column(self, x, y0, y1):
        """Licons stacked in y and centred between y0 and y1, where y0 and y1 bound the licons."""
        size, space = RULES.licon_width, RULES.licon_space
        count = int((y1 - y0 + space) / (size + space) + 1e-9)
        span = count * size + (count - 1) * space
        start = y0 + (y1 - y0 - span) / 2
        boxes = []
        for i in range(count):
            bottom = snap(start + i * (size + space))
            boxes.append(self.rect("licon", x - size / 2, bottom, x + size / 2, bottom + size))
        return boxes

    def poly_contact(self, x, y, upright=False):
        """Licon on poly with its poly pad and li1 pad, the pads long in x, or in y where upright."""
        half = RULES.licon_width / 2
        poly_short, poly_long = RULES.licon_poly_enclosure
        li_short, li_long = RULES.licon_li_enclosure
        if upright:
            poly_x, poly_y, li_x, li_y = poly_short, poly_long, li_short, li_long
        else:
            poly_x, poly_y, li_x, li_y = poly_long, poly_short, li_long, li_short
        self.licon(x, y)
        poly = self.rect("poly", x - half - poly_x, y - half - poly_y, x + half + poly_x, y + half + poly_y)
        li = self.rect("li1", x - half - li_x, y - half - li_y, x + half + li_x, y + half + li_y)
        return poly, li

    def mcon_pad(self, x, y, along="x"):
        """Mcon with its met1 pad, the wider enclosure along the given axis."""
        half = RULES.mcon_width / 2
        short, wide = RULES.mcon_m1_enclosure
        dx, dy = (wide, short) if along == "x" else (short, wide)
        self.mcon(x, y)
        return self.rect("met1", x - half - dx, y - half - dy, x + half + dx, y + half + dy)

    def npc_cover(self, points):
        """npc over the poly licons at points; covers closer than the npc spacing become one box."""
        reach = RULES.licon_width / 2 + RULES.npc_licon_enclosure
        boxes = [(x - reach, y - reach, x + reach, y + reach) for x, y in points]
        merging = True
        while merging:
            merging = False
            for a, b in itertools.combinations(boxes, 2):
                gap = math.hypot(max(b[0] - a[2], a[0] - b[2], 0), max(b[1] - a[3], a[1] - b[3], 0))
                if gap < RULES.npc_space - 1e-9:
                    boxes = [box for box in boxes if box not in (a, b)]
                    boxes.append((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                    merging = True
                    break
        return [self.rect("npc", *box) for box in boxes]

    # devices

    def gate_offset(self, length):
        """Centre of a contact column to the centre of the next gate."""
        return RULES.licon_width / 2 + RULES.gate_licon_space + length / 2

    def diffusion(self, columns, y0, y1, layer="diff"):
        """Active from the first to the last contact column, with licons in every column."""
        half = RULES.licon_width / 2
        side = RULES.licon_difftap_enclosure[0]
        end = RULES.licon_diff_end_enclosure
        box = self.rect(layer, columns[0] - half - side, y0, columns[-1] + half + side, y1)
        stacks = [self.licon_column(x, y0 + end, y1 - end) for x in columns]
        return box, stacks

    def gate(self, x, y0, y1, length):
        return self.rect("poly", x - length / 2, y0, x + length / 2, y1)

    def strip(self, x, y0, y1):
        """Vertical li1 over a licon or mcon column, spanning y0 to y1."""
        half = RULES.li_width / 2
        return self.rect("li1", x - half, y0, x + half, y1)

    def threshold(self, role, kind, x0, y0, x1, y1):
        """The threshold implant, if any, of the template's device for a role."""
        device = self.tpl.device(role, kind)
        try:
            _, implant = DEVICES[device]
        except KeyError:
            raise ValueError(f"{self.name}: {device} is not a device the generators draw") from None
        if implant:
            return self.rect(implant, x0, y0, x1, y1)
        return None

    def npc_band(self, y):
        """npc across the full width over the poly contacts of one pin row."""
        reach = RULES.licon_width / 2 + RULES.npc_licon_enclosure
        return self.rect("npc", 0, y - reach, self.width, y + reach)

    # template

    def frame(self):
        tpl, w, h = self.tpl, self.width, self.height
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("areaid.sc", 0, 0, w, h)

        half = tpl["rails.met1_width"] / 2
        li_half = tpl["rails.li1_width"] / 2
        for net, y in (("GND", 0.0), ("VPWR", h)):
            box = self.rect("met1", 0, y - half, w, y + half)
            self.rect("li1", 0, y - li_half, w, y + li_half)
            for i in range(self.sites):
                self.mcon(tpl.pin_x(i), y)
            self.pin(net, "met1", box)

        track = self.rect("met1", 0, tpl["vgnd.bottom"], w, tpl["vgnd.top"])
        self.pin("VGND", "met1", track)

        over = tpl["well.nwell_overhang"]
        self.rect("nwell", -over, tpl["well.nwell_bottom"], w + over, h + over)

    def implants(self, edge):
        """nsdm below y = edge and psdm above it, across the full width."""
        over = self.tpl["well.implant_overhang"]
        self.rect("nsdm", 0, -over, self.width, edge)
        self.rect("psdm", 0, edge, self.width, self.height + over)

    def pin(self, net, layer, *boxes):
        """Pin shapes of a net; a signal pin is labelled where a router's mcon fits."""
        drawn = [self.rect(f"{layer}.pin", *box) for box in boxes]
        self.pins += [(net, layer, box) for box in drawn]
        if net in SUPPLIES:
            x0, y0, x1, y1 = drawn[0]
            self.label(f"{layer}.label", net, (x0 + x1) / 2, (y0 + y1) / 2)
            return
        points = self.access_points(net)
        if not points:
            raise ValueError(f"{self.name}: pin {net} holds no mcon on a point of the pin grid")
        self.label(f"{layer}.label", net, *points[0])

    def access_points(self, net):
        """Points of the li1 pin grid where an mcon lies wholly on one li1 shape of the net."""
        half = RULES.mcon_width / 2
        boxes = [box for name, layer, box in self.pins if name == net and layer == "li1"]
        points = []
        for row in self.tpl["pins.rows"]:
            y = self.tpl.pin_y(row)
            for column in range(self.sites):
                x = self.tpl.pin_x(column)
                if any(
                    x0 <= x - half + 1e-9 and x + half <= x1 + 1e-9 and y0 <= y - half + 1e-9 and y + half <= y1 + 1e-9
                    for x0, y0, x1, y1 in boxes
                ):
                    points.append((x, y))
        return points

    def place(self, part: "Canvas", x: float):
        """A reference to another drawn cell, its origin at x on the bottom edge."""
        self.cell.add(gdstk.Reference(part.cell, (snap(x), 0)))

    def write(self, path: Path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        return files.replace(path, lambda temporary: library.write_gds(temporary))


def abut(name: str, parts: list[Canvas], ports: tuple[str, ...], template: Template) -> Canvas:
    """A row of drawn cells placed side by side from x = 0, pinned on the parts' own pin shapes.

    A part drawn twice must be the same Canvas, because a GDS library holds one cell of each name.
    """
    row = Canvas(name, sum(part.sites for part in parts), template)
    shapes = {}
    x = 0.0
    for part in parts:
        row.place(part, x)
        for net, layer, (x0, y0, x1, y1) in part.pins:
            if net in ports and net not in SUPPLIES:
                shapes.setdefault(net, []).append((layer, (x0 + x, y0, x1 + x, y1)))
        x += part.width

    half = template["rails.met1_width"] / 2
    rails = {"GND": 0.0, "VPWR": template.height}
    for net in ports:
        if net in rails:
            row.pin(net, "met1", (0, rails[net] - half, row.width, rails[net] + half))
            continue
        if net not in shapes:
            raise DrawError(f"{name}: no part of {', '.join(part.name for part in parts)} has a pin {net}")
        # li1 first, which holds the pin's access point
        for layer in sorted({layer for layer, _ in shapes[net]}, key=lambda layer: layer != "li1"):
            row.pin(net, layer, *[box for shape_layer, box in shapes[net] if shape_layer == layer])
    return row
