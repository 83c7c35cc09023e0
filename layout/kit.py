# ==============================================================================
# kit.py  sky130 rules and device shapes shared by every block
# ==============================================================================
import argparse
from collections import defaultdict
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20),
    "lvid": (81, 60), "npc": (95, 20), "polyres": (66, 13), "rpm": (86, 20),
    "diode": (81, 23),
}
TEXT, PIN = 5, 16
GRID = 0.005

# implants and markers: gaps under their spacing rule are closed
CLOSE = {"nsdm": 0.19, "psdm": 0.19, "hvi": 0.35, "lvtn": 0.19, "lvid": 0.2, "npc": 0.135, "rpm": 0.42}

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------
LICON = 0.17
LICON_PITCH = 0.36          # licon and mcon share it (mcon spacing 0.19)
LICON_GATE = 0.075          # licon to gate, rule 0.055
DIFF_ENC = 0.06             # diff around licon
END_TERM = DIFF_ENC + LICON + LICON_GATE
MID_TERM = 2 * LICON_GATE + LICON
LI_ENC = 0.085
M1_ENC = 0.03
M1_END = 0.06
POLY_END = 0.13             # poly past diffusion
PC_DIFF = 0.19              # poly licon to diffusion
PC_PDIFF = 0.235            # poly licon to p+ diffusion
PC_PAD = LICON + 2 * 0.08   # poly pad around a poly licon
IMPLANT = 0.13
HVI_ENC = 0.18              # HV marker around diffusion and tap (hvdifftap.22)
VIA1, VIA1_ENC = 0.15, 0.085
VIA2, VIA2_ENC = 0.2, 0.085
VIA3 = 0.2


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
class Drawing:
    def __init__(self, name):
        self.name = name
        self.rects = defaultdict(set)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.rects[layer].add((x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y, pin=None):
        """Text on the layer's text datatype; pin is the shape on its pin datatype."""
        self.labels.append((layer, text, snap(x), snap(y)))
        if pin:
            self.labels.append((layer, None) + tuple(snap(v) for v in pin))

    # wires -------------------------------------------------------------------
    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    # contacts ----------------------------------------------------------------
    def via1(self, x, y):
        self.square("via1", x, y, VIA1)
        self.square("met1", x, y, VIA1 + 2 * VIA1_ENC)
        self.square("met2", x, y, VIA1 + 2 * VIA1_ENC)

    def via2(self, x, y):
        self.square("via2", x, y, VIA2)
        self.square("met2", x, y, VIA2 + 2 * VIA2_ENC)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, VIA3)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def mcon(self, x, y):
        """li to met1 at one point."""
        self.square("mcon", x, y, LICON)
        self.square("li", x, y, LICON + 2 * LI_ENC)
        self.box("met1", x - LICON / 2 - M1_ENC, y - LICON / 2 - M1_END,
                 x + LICON / 2 + M1_ENC, y + LICON / 2 + M1_END)
        self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def stack(self, x, y, top):
        """li up to metal `top` at one point."""
        self.mcon(x, y)
        if top >= 2:
            self.via1(x, y)
        if top >= 3:
            self.via2(x, y)
        if top >= 4:
            self.via3(x, y)

    def poly_contact(self, x, y):
        """Poly pad with licon, li pad and the nitride cut."""
        self.square("poly", x, y, PC_PAD)
        self.square("licon", x, y, LICON)
        self.square("li", x, y, PC_PAD)
        self.square("npc", x, y, LICON + 0.2)

    def contact_column(self, x0, x1, y0, y1, metal=True, along="y"):
        """Licons (and mcons) in a row inside [x0,x1]x[y0,y1]; returns the strip's metal box."""
        if along == "y":
            cx = (x0 + x1) / 2
            span = y1 - y0 - 2 * DIFF_ENC
            n = max(1, int((span - LICON) / LICON_PITCH + 1e-6) + 1)
            first = (y0 + y1) / 2 - (n - 1) * LICON_PITCH / 2
            centres = [(cx, first + k * LICON_PITCH) for k in range(n)]
            lo, hi = centres[0][1], centres[-1][1]
            li = (cx - LICON / 2, lo - LICON / 2 - LI_ENC, cx + LICON / 2, hi + LICON / 2 + LI_ENC)
            m1 = (cx - LICON / 2 - M1_ENC, lo - LICON / 2 - M1_END,
                  cx + LICON / 2 + M1_ENC, hi + LICON / 2 + M1_END)
        else:
            cy = (y0 + y1) / 2
            span = x1 - x0 - 2 * DIFF_ENC
            n = max(1, int((span - LICON) / LICON_PITCH + 1e-6) + 1)
            first = (x0 + x1) / 2 - (n - 1) * LICON_PITCH / 2
            centres = [(first + k * LICON_PITCH, cy) for k in range(n)]
            lo, hi = centres[0][0], centres[-1][0]
            li = (lo - LICON / 2 - LI_ENC, cy - LICON / 2, hi + LICON / 2 + LI_ENC, cy + LICON / 2)
            m1 = (lo - LICON / 2 - M1_END, cy - LICON / 2 - M1_ENC,
                  hi + LICON / 2 + M1_END, cy + LICON / 2 + M1_ENC)
        if along == "y" and m1[3] - m1[1] < 0.37:
            m1 = (m1[0], (lo + hi) / 2 - 0.185, m1[2], (lo + hi) / 2 + 0.185)
        if along == "x" and m1[2] - m1[0] < 0.37:
            m1 = ((lo + hi) / 2 - 0.185, m1[1], (lo + hi) / 2 + 0.185, m1[3])
        for (x, y) in centres:
            self.square("licon", x, y, LICON)
            if metal:
                self.square("mcon", x, y, LICON)
        self.box("li", *li)
        if metal:
            self.box("met1", *m1)
        return m1 if metal else li

    def move_to_origin(self):
        """Puts the lower left corner of the drawing at (0, 0)."""
        dx = -min(r[0] for rects in self.rects.values() for r in rects)
        dy = -min(r[1] for rects in self.rects.values() for r in rects)
        for layer, rects in self.rects.items():
            self.rects[layer] = {(snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))
                                 for (x0, y0, x1, y1) in rects}
        self.labels = [item[:2] + tuple(snap(v + (dx, dy)[k % 2]) for k, v in enumerate(item[2:]))
                       for item in self.labels]

    # output ------------------------------------------------------------------
    def library(self):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell(self.name)
        for layer, rects in sorted(self.rects.items()):
            number, datatype = LAYER[layer]
            if layer in CLOSE:
                rects = closed(rects, CLOSE[layer])
            cell.add(*[gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
                       for (x0, y0, x1, y1) in sorted(rects)])
        for item in self.labels:
            layer, text = item[0], item[1]
            number = LAYER[layer][0]
            if text is None:
                cell.add(gdstk.rectangle(item[2:4], item[4:6], layer=number, datatype=PIN))
            else:
                cell.add(gdstk.Label(text, (item[2], item[3]), layer=number, texttype=TEXT))
        return lib


def closed(rects, grow):
    """Rectangles that cover the union of rects with gaps under 2 * grow closed.

    The result is written as rectangles, never as a polygon with a hole.
    """
    # erode the union of the grown rectangles; eroding a dilated polygon instead would open
    # the zero-width cut by which gdstk writes a hole
    polygons = [gdstk.rectangle((x0 - grow, y0 - grow), (x1 + grow, y1 + grow)) for (x0, y0, x1, y1) in rects]
    polygons = gdstk.offset(polygons, -grow, join="miter", use_union=True)
    out = []
    for polygon in polygons:
        xs = sorted({snap(x) for x, _ in polygon.points})
        ys = sorted({snap(y) for _, y in polygon.points})
        centres = [((xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2)
                   for j in range(len(ys) - 1) for i in range(len(xs) - 1)]
        inside = gdstk.inside(centres, [polygon])
        columns = len(xs) - 1
        for j in range(len(ys) - 1):
            i = 0
            while i < columns:
                if inside[j * columns + i]:
                    start = i
                    while i < columns and inside[j * columns + i]:
                        i += 1
                    out.append((xs[start], ys[j], xs[i], ys[j + 1]))
                else:
                    i += 1
    return out


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
# implant of each kind; thick oxide and the native marks are drawn over whole blocks
IMPLANT_OF = {"nlv": "nsdm", "plv": "psdm", "nhv": "nsdm", "phv": "psdm", "nat": "nsdm"}


class Mos:
    """A strip of diffusion crossed by gates.

    Along the strip (u) the terminals alternate with the gates; across it (v) the strip is w
    wide. terms holds 'c' for a contacted terminal and 's' for shared diffusion between two
    series gates. vertical=False runs the strip along x.
    """

    def __init__(self, d, kind, x, y, w, l, terms, vertical=False, shared=0.3,
                 poly_lo=POLY_END, poly_hi=POLY_END, metal=True):
        self.d, self.kind, self.vertical = d, kind, vertical
        self.x, self.y, self.w = x, y, w
        u = 0.0
        self.terms, self.gates, self.boxes = [], [], []
        for k, term in enumerate(terms):
            first, last = k == 0, k == len(terms) - 1
            if term != "c":
                length, centre = shared, shared / 2
            elif first:
                length, centre = END_TERM, DIFF_ENC + LICON / 2
            elif last:
                length, centre = END_TERM, LICON_GATE + LICON / 2
            else:
                length, centre = MID_TERM, MID_TERM / 2
            self.terms.append((u + centre, term))
            u += length
            if not last:
                self.gates.append((u, u + l))
                u += l
        self.length = u
        self.rect("diff", 0, 0, u, w)
        self.rect(IMPLANT_OF[kind], -IMPLANT, -IMPLANT, u + IMPLANT, w + IMPLANT)
        for (g0, g1) in self.gates:
            self.rect("poly", g0, -poly_lo, g1, w + poly_hi)
        for (centre, term) in self.terms:
            if term == "c":
                box = self.contact(centre, metal)
                self.boxes.append(box)
            else:
                self.boxes.append(None)

    def xy(self, u, v):
        return (self.x + v, self.y + u) if self.vertical else (self.x + u, self.y + v)

    def rect(self, layer, u0, v0, u1, v1):
        (x0, y0), (x1, y1) = self.xy(u0, v0), self.xy(u1, v1)
        self.d.box(layer, x0, y0, x1, y1)

    def contact(self, centre, metal):
        (x0, y0) = self.xy(centre - LICON / 2, 0)
        (x1, y1) = self.xy(centre + LICON / 2, self.w)
        return self.d.contact_column(x0, x1, y0, y1, metal=metal, along="x" if self.vertical else "y")

    def gate_pad(self, k, side="hi", dist=PC_DIFF, metal=True, at=None):
        """Poly pad beside gate k, off the diffusion, at `at` along the strip; returns its centre."""
        g0, g1 = self.gates[k]
        if at is None:
            u0, u1, at = g0, g1, (g0 + g1) / 2
        else:
            u0, u1 = at - PC_PAD / 2, at + PC_PAD / 2
        if side == "hi":
            v = self.w + dist + LICON / 2
            self.rect("poly", u0, self.w, u1, v)
        else:
            v = -dist - LICON / 2
            self.rect("poly", u0, v, u1, 0)
        x, y = self.xy(at, v)
        self.d.poly_contact(x, y)
        if metal:
            self.d.mcon(x, y)
        return x, y

    def term_xy(self, k, v=None):
        """Point on terminal k's strip (centre across the strip unless v given)."""
        return self.xy(self.terms[k][0], self.w / 2 if v is None else v)

    def gate_xy(self, k, v):
        g0, g1 = self.gates[k]
        return self.xy((g0 + g1) / 2, v)

    def bbox(self):
        (x0, y0), (x1, y1) = self.xy(0, 0), self.xy(self.length, self.w)
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def tap(d, kind, x0, y0, x1, y1, metal=True):
    """Substrate or well tap with a row of contacts along its longer side."""
    d.box("tap", x0, y0, x1, y1)
    d.box(kind, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    along = "y" if (y1 - y0) >= (x1 - x0) else "x"
    if along == "y":
        cx = (x0 + x1) / 2
        return d.contact_column(cx - LICON / 2, cx + LICON / 2, y0 + 0.06, y1 - 0.06, metal=metal, along="y")
    cy = (y0 + y1) / 2
    return d.contact_column(x0 + 0.06, x1 - 0.06, cy - LICON / 2, cy + LICON / 2, metal=metal, along="x")


# ------------------------------------------------------------------------------
# Floorplan (um)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def centre(box):
    """Middle of a box (x0, y0, x1, y1)."""
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def via_stack(d, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top` (1..4) at one point."""
    for level in range(bottom, top):
        (d.via1, d.via2, d.via3)[level - 1](x, y)


def strip_to(d, box, y, width=None):
    """Extends a contact strip's met1 vertically to y."""
    x0, y0, x1, y1 = box
    if width:
        cx = (x0 + x1) / 2
        x0, x1 = cx - width / 2, cx + width / 2
    d.box("met1", x0, min(y0, y), x1, max(y1, y))


def ring(d, implant, x0, y0, x1, y1, width, metal_sides=False):
    """Tap ring whose outer edge is the box, one li loop over its contacts; met1 on the
    left and right sides if asked."""
    tap(d, implant, x0, y0, x1, y0 + width, metal=False)
    tap(d, implant, x0, y1 - width, x1, y1, metal=False)
    left = tap(d, implant, x0, y0 + width, x0 + width, y1 - width, metal=metal_sides)
    right = tap(d, implant, x1 - width, y0 + width, x1, y1 - width, metal=metal_sides)
    half, edge = LICON / 2, width / 2
    d.box("li", x0 + edge - half, y0 + edge - half, x1 - edge + half, y0 + edge + half)
    d.box("li", x0 + edge - half, y1 - edge - half, x1 - edge + half, y1 - edge + half)
    d.box("li", x0 + edge - half, y0 + edge - half, x0 + edge + half, y1 - edge + half)
    d.box("li", x1 - edge - half, y0 + edge - half, x1 - edge + half, y1 - edge + half)
    return left, right


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(drawing, out):
    """Writes the drawing as one GDS file, its folder made if needed."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.library().write_gds(str(out))


def run(build, name, description):
    """Command line of a block's script: --out, by default build/gds/NAME.gds."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "build" / "gds" / f"{name}.gds"))
    write(build(), parser.parse_args().out)


# ------------------------------------------------------------------------------
# Poly resistor (res_high_po)
# ------------------------------------------------------------------------------
HIPO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # Magic's xhrpoly takes no other width
HIPO_HEAD = 2.08            # contact head past the body: 2.0 um licon slot, 0.08 poly around it
HIPO_SLOT = 0.19
HIPO_SLOT_PITCH = 0.71


def resistor(d, x, y, w, l, vertical=True):
    """res_high_po body of w x l from (x, y), the middle of its lower (or left) end.

    Each end gets a contact head of licon slots under li and met1, as the kit's own cell
    draws it; returns the met1 boxes of the lower and the upper head.
    """
    if w not in HIPO_WIDTHS:
        raise ValueError(f"res_high_po width {w} is not one of {HIPO_WIDTHS}")

    def rect(layer, u0, v0, u1, v1):
        if vertical:
            d.box(layer, x + v0, y + u0, x + v1, y + u1)
        else:
            d.box(layer, x + u0, y + v0, x + u1, y + v1)

    half = w / 2
    rect("poly", -HIPO_HEAD, -half, l + HIPO_HEAD, half)
    rect("polyres", 0, -half, l, half)
    rect("psdm", -HIPO_HEAD - 0.11, -half - 0.11, l + HIPO_HEAD + 0.11, half + 0.11)
    rect("npc", -HIPO_HEAD - 0.095, -half - 0.095, l + HIPO_HEAD + 0.095, half + 0.095)
    rpm = max(half + 0.2, 0.635)
    rect("rpm", -HIPO_HEAD - 0.2, -rpm, l + HIPO_HEAD + 0.2, rpm)

    slots = int((w - 2 * 0.08 - HIPO_SLOT) / HIPO_SLOT_PITCH + 1e-6) + 1
    columns = int((w - LICON) / LICON_PITCH + 1e-6) + 1
    rows = int((2.0 - LICON) / LICON_PITCH + 1e-6) + 1
    heads = []
    for start in (-HIPO_HEAD + 0.08, l):
        for k in range(slots):
            v = (k - (slots - 1) / 2) * HIPO_SLOT_PITCH
            rect("licon", start, v - HIPO_SLOT / 2, start + 2.0, v + HIPO_SLOT / 2)
        rect("li", start - 0.08, -half, start + 2.08, half)
        us = [start + 0.095 + j * LICON_PITCH for j in range(rows)]
        vs = [(k - (columns - 1) / 2) * LICON_PITCH for k in range(columns)]
        for u in us:
            for v in vs:
                rect("mcon", u - LICON / 2, v - LICON / 2, u + LICON / 2, v + LICON / 2)
        box = (us[0] - LICON / 2 - M1_END, vs[0] - LICON / 2 - M1_ENC,
               us[-1] + LICON / 2 + M1_END, vs[-1] + LICON / 2 + M1_ENC)
        rect("met1", *box)
        if vertical:
            heads.append((x + box[1], y + box[0], x + box[3], y + box[2]))
        else:
            heads.append((x + box[0], y + box[1], x + box[2], y + box[3]))
    return heads[0], heads[1]


# ------------------------------------------------------------------------------
# MIM capacitor
# ------------------------------------------------------------------------------
MIM_ENC = 0.14              # met3 around capm, capm around via3
MIM_CLEAR = 1.34            # capm to unrelated met3
MIM_STRIP = 0.6             # met4 strip over the top plate
MIM_VIA_PITCH = 2.0


def mim(d, x, y, w, l, strips=None, bar=None):
    """cap_mim_m3_1 of w x l um with capm's lower left corner at (x, y).

    The bottom plate is met3 around capm. The top plate is taken up by met4 strips along y,
    not a sheet, because Magic counts met4 over the bottom plate as wiring capacitance even
    where capm lies between them. A met4 bar at height `bar` joins the strips if asked.
    Returns the strips' x centres; each strip spans the capm less 0.7 um at both ends.
    """
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - MIM_ENC, y - MIM_ENC, x + w + MIM_ENC, y + l + MIM_ENC)
    if strips is None:
        strips = max(1, round(w / 8.0))
    xs = [snap(x + w / 2 + (k - (strips - 1) / 2) * w / strips) for k in range(strips)]
    rows = max(1, int((l - 2.0) / MIM_VIA_PITCH) + 1)
    first = y + l / 2 - (rows - 1) * MIM_VIA_PITCH / 2
    for sx in xs:
        d.box("met4", sx - MIM_STRIP / 2, y + 0.7, sx + MIM_STRIP / 2, y + l - 0.7)
        for j in range(rows):
            d.square("via3", sx, first + j * MIM_VIA_PITCH, VIA3)
    if bar is not None:
        d.hwire("met4", xs[0], xs[-1], bar, MIM_STRIP)
    return xs
