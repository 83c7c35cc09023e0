#!/usr/bin/env python3
# ==============================================================================
# orrtrimwake.py  assembled two-rail macro: placement table, straps and wires, written as GDS
# ==============================================================================
# Both rails are drawn from the same placement table. The RF rail is drawn in its own frame, the
# left half of the macro with x = 0 on the macro's left edge; the synthesizer's rail is its mirror
# image about the macro's vertical centre line. The leaves are the blocks' own GDS (build/gds),
# placed as references; everything else (guard rings, straps, wires, antenna diodes, pins) is drawn
# here by hand, point by point, with no router.
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import PIN, Drawing, tap, via_stack  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan of one rail (um, the RF rail's frame)
# ------------------------------------------------------------------------------
# orientation: (sx, sy) multiplies the leaf's own x and y; the leaf keeps its box [x, x+w] x [y, y+h]
R0, R180, MX, MY = (1, 1), (-1, -1), (1, -1), (-1, 1)

RAIL_W = 156.5              # rail frame width, to the macro's centre line
RISE = 52.0                 # the settling assist's row, between the reference core and the hold capacitor
HEIGHT = 352.0 + RISE       # macro height
RING_IN = 2.0               # outer guard ring's outer edge, from the macro's edge
RING_W = 2.0                # guard ring width: met1 over a 1.4 um p+ tap
EDGE = 2.0                  # pins only, between the macro's edge and the ring

# leaf, x, y, orientation. Rows from the bottom: reference core and bias, settling assist,
# hold capacitor, amplifier, divider and pass device; the reference core sits 257 um below the
# pass device.
PLACEMENT = {
    "vref":      (12.0, 14.0, R180),            # TRIM pins face the bottom edge, VREF the outer channel
    "bias":      (93.2, 14.0, R180),            # IB faces the inner channel
    "enbuf":     (120.0, 46.0, R0),
    "refassist": (20.075, 95.6, R0),            # SEL and PW over the core's own, pins facing it
    "cref":      (12.0, 97.6 + RISE, R0),       # VREF on top, toward the amplifier
    "ea":        (12.0, 208.4 + RISE, R0),      # VREF and FB on the outer side, GATE and enables on top
    "fbdiv":     (12.0, 294.6 + RISE, R0),
    "passfet":   (100.0, 294.6 + RISE, MX),     # gate bar toward the amplifier, VOUT band on top
}


class Leaf:
    """One placed block: its box in the rail's frame and its pins moved there."""

    def __init__(self, name, x, y, orientation, cell):
        self.name, self.x, self.y, self.orientation, self.cell = name, x, y, orientation, cell
        (_, _), (self.w, self.h) = cell.bounding_box()
        self.pins = {}
        for label in cell.labels:
            lx, ly = label.origin
            for polygon in cell.polygons:
                if polygon.layer == label.layer and polygon.datatype == PIN:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    if x0 - 1e-6 <= lx <= x1 + 1e-6 and y0 - 1e-6 <= ly <= y1 + 1e-6:
                        self.pins[label.text] = (label.layer, self.box((x0, y0, x1, y1)))

    def point(self, lx, ly):
        sx, sy = self.orientation
        return (self.x + (lx if sx > 0 else self.w - lx), self.y + (ly if sy > 0 else self.h - ly))

    def box(self, b):
        (x0, y0), (x1, y1) = self.point(b[0], b[1]), self.point(b[2], b[3])
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def extent(self):
        return (self.x, self.y, self.x + self.w, self.y + self.h)


def load_leaves():
    leaves = {}
    for block, (x, y, orientation) in PLACEMENT.items():
        cell = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{block}.gds")).top_level()[0]
        (x0, y0), _ = cell.bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise SystemExit(f"{block}.gds does not start at (0, 0); the placement table assumes it")
        leaves[block] = Leaf(block, x, y, orientation, cell)
    return leaves


# ------------------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------------------
W = {"met1": 0.3, "met2": 0.3, "met3": 0.4, "met4": 0.4}
LEVEL = {"met1": 1, "met2": 2, "met3": 3, "met4": 4}


def path(d, layer, points, width=None):
    """Manhattan wire through the points, each corner squared off."""
    width = width or W[layer]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if abs(y0 - y1) < 1e-9:
            d.hwire(layer, x0, x1, y0, width)
        elif abs(x0 - x1) < 1e-9:
            d.vwire(layer, x0, y0, y1, width)
        else:
            raise ValueError(f"{layer} wire {points} is not Manhattan")


def via(d, x, y, lower, upper):
    """Vias from metal `lower` to metal `upper` at one point (names or levels)."""
    lo, hi = LEVEL.get(lower, lower), LEVEL.get(upper, upper)
    via_stack(d, x, y, min(lo, hi), max(lo, hi))


def via_array(d, box, lower, upper, pitch=0.6):
    """Vias on a grid inside a box, for straps; the box itself is drawn on both metals."""
    x0, y0, x1, y1 = box
    for level in range(min(LEVEL.get(lower, lower), LEVEL.get(upper, upper)),
                       max(LEVEL.get(lower, lower), LEVEL.get(upper, upper)) + 1):
        d.box(f"met{level}", *box)
    nx = max(1, int((x1 - x0 - 0.6) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 0.6) / pitch) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            via(d, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch, lower, upper)
    return nx * ny


def centre_of(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# ------------------------------------------------------------------------------
# Antenna diode (R23): the kit's n+ diffusion diode to the substrate, sky130_fd_pr__diode_pw2nd_05v5
# ------------------------------------------------------------------------------
DIODE_SIDE = 0.8            # 0.64 um2 and 3.2 um of edge, as top/orrtrimwake.spice gives them (notes/antenna-ratio.md)


def antenna_diode(d, x, y):
    """Diode centred at (x, y), its n+ side taken up to met1; returns the met1 box."""
    half = DIODE_SIDE / 2
    d.box("diff", x - half, y - half, x + half, y + half)
    d.box("nsdm", x - half - 0.125, y - half - 0.125, x + half + 0.125, y + half + 0.125)
    d.box("diode", x - half, y - half, x + half, y + half)
    d.square("licon", x, y, 0.17)
    d.square("li", x, y, 0.17 + 2 * 0.085)
    d.mcon(x, y)
    return (x - 0.23, y - 0.23, x + 0.23, y + 0.23)


# ------------------------------------------------------------------------------
# Guard ring: p+ taps on VSS around each rail, with met1 over them
# ------------------------------------------------------------------------------
def guard_ring(d, x0, y0, x1, y1):
    w = RING_W
    for box in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w),
                (x1 - w, y0 + w, x1, y1 - w)):
        inner = (box[0] + 0.3, box[1] + 0.3, box[2] - 0.3, box[3] - 0.3)
        tap(d, "psdm", *inner)
        d.box("met1", *box)


# ------------------------------------------------------------------------------
# Tracks (the RF rail's frame)
# ------------------------------------------------------------------------------
# outer channel, between the outer ring and the leaves
X_FB, X_VREF = 6.5, 9.5
# mid channel, between the reference core and the bias cell
X_EN, X_ENBI_MID = 89.0, 91.2
# inner channel, between the leaves and the centre ring
X_VDD = (146.5, 154.5)      # VDD trunk on met4, 8 um, over the met2 tracks
X_IB, X_ENI, X_ENBI = 152.4, 153.6, 154.8
# bottom channel
Y_VDD_LOW = 8.0             # met3 from the trunk to the reference core and the bias cell
Y_ENBI_LOW = 11.0           # met3, mid channel to the bias cell's ENBI
Y_DIODE = 5.0               # antenna diodes
# between the reference core and the settling assist, met3: its six logic pins, then VDD
Y_ASSIST_GAP = {"BIAS": 90.3, "DRIVE": 91.1, "TIMER_TAP": 91.9, "TIMER": 92.7, "TICK": 93.5, "TICK_TAP": 94.3}
Y_VDD_GAP = 95.1
Y_JOIN = 92.6               # SEL and PW from met4 to met3
# mid channel, met2 down to the bottom edge, beside EN
X_ASSIST = {"BIAS": 87.7, "DRIVE": 88.3, "TIMER": 89.7, "TICK": 90.3, "TIMER_TAP": 91.8, "TICK_TAP": 92.4}
Y_ASSIST_DIODE = {"BIAS": 10.5, "DRIVE": 12.5, "TIMER": 10.5, "TIMER_TAP": Y_DIODE}
# between the hold capacitor and the amplifier
Y_VREF_CAP, Y_IB = 201.0 + RISE, 205.0 + RISE
# between the amplifier and the top row
Y_VSS_EA, Y_GATE, Y_VDD_EA, Y_ENI, Y_ENBI, Y_FB = (y + RISE for y in (282.0, 283.2, 284.6, 286.0, 287.4, 289.0))
Y_VOUT_FB = 292.0 + RISE    # met4 from the divider's VOUT to the amplifier's
X_VOUT_RISER = 106.0        # met4, amplifier VOUT up to the pass device's VOUT strap
X_ENBI_TOP = 96.0           # met2, ENBI down from the pass device's top
X_GATE = 120.0              # met2 up to the gate bar


def pin(leaf, name):
    return leaf.pins[name][1]


def draw_rail(d, leaves):
    """Wires of one rail in its own frame. Returns the boundary pins {name: (layer, box)}."""
    vref, bias, enbuf, cref = leaves["vref"], leaves["bias"], leaves["enbuf"], leaves["cref"]
    assist = leaves["refassist"]
    ea, fbdiv, passfet = leaves["ea"], leaves["fbdiv"], leaves["passfet"]
    pins = {}
    inner_ring = RAIL_W - 0.5 * RING_W       # centre of the centre strip (shared by both rails)
    outer_ring = RING_IN + 0.5 * RING_W
    bottom_ring = RING_IN + 0.5 * RING_W
    top_ring = HEIGHT - RING_IN - 0.5 * RING_W

    # --- logic pins on the bottom edge, met2, each with its antenna diode ----------------
    for bit in range(4):
        px, py = centre_of(pin(vref, f"TRIM{bit}"))
        path(d, "met2", [(px, py), (px, 0.0)])
        pins[f"TRIM{bit}"] = ("met2", (px - 0.15, 0.0, px + 0.15, EDGE))
        antenna_diode(d, px - 1.6, Y_DIODE)
        path(d, "met1", [(px - 1.6, Y_DIODE), (px, Y_DIODE)], 0.32)
        via(d, px, Y_DIODE, 1, 2)
    # EN up the mid channel, met1 into the enable buffer's pad from the left
    ex, ey = centre_of(pin(enbuf, "EN"))
    path(d, "met2", [(X_EN, 0.0), (X_EN, ey)])
    via(d, X_EN, ey, 1, 2)
    path(d, "met1", [(X_EN, ey), (ex, ey)], 0.27)
    pins["EN"] = ("met2", (X_EN - 0.15, 0.0, X_EN + 0.15, EDGE))
    antenna_diode(d, X_EN - 1.6, Y_DIODE)
    path(d, "met1", [(X_EN - 1.6, Y_DIODE), (X_EN, Y_DIODE)], 0.32)
    via(d, X_EN, Y_DIODE, 1, 2)

    # --- VDD: trunk on met4 in the inner channel, branches on met3 ---------------------------
    xa, xb = X_VDD
    xv = (xa + xb) / 2
    d.box("met4", xa, Y_VDD_LOW - 1.0, xb, HEIGHT)
    # bottom channel: reference core and bias cell
    via_array(d, (xa, Y_VDD_LOW - 1.0, xb, Y_VDD_LOW + 1.0), 3, 4)
    vx, vy = centre_of(pin(vref, "VDD"))
    path(d, "met3", [(xa, Y_VDD_LOW), (vx, Y_VDD_LOW)], 0.8)
    via(d, vx, Y_VDD_LOW, 2, 3)
    path(d, "met2", [(vx, Y_VDD_LOW), (vx, vy)])
    bx, by = centre_of(pin(bias, "VDD"))
    via(d, bx, Y_VDD_LOW, 2, 3)
    path(d, "met2", [(bx, Y_VDD_LOW), (bx, 13.2)])
    via(d, bx, 13.2, 1, 2)
    path(d, "met1", [(bx, 13.2), (bx, by)], 0.5)
    # enable buffer: its top rail
    nx, ny = centre_of(pin(enbuf, "VDD"))
    path(d, "met3", [(xv, ny + 1.0), (nx, ny + 1.0)])
    via(d, xv, ny + 1.0, 3, 4)
    via(d, nx, ny + 1.0, 1, 3)
    path(d, "met1", [(nx, ny + 1.0), (nx, ny)], 0.5)

    # --- VSS: every block to the nearest side of its guard ring, on met1 --------------------
    # reference core: its top rail (the core's own bottom rail, turned over) to the outer ring
    rail_y = vref.point(0, 4.2)[1]
    path(d, "met1", [(outer_ring, rail_y), (vref.x + 0.6, rail_y)], 0.5)
    # settling assist: its guard ring's left side to the outer ring
    ax, ay = centre_of(pin(assist, "VSS"))
    path(d, "met1", [(outer_ring, ay), (ax, ay)], 0.8)
    # hold capacitor: bottom plate down to the gap under it, then to the outer ring
    cx, cy = centre_of(pin(cref, "VSS"))
    gap = (assist.y + assist.h + cref.y) / 2
    path(d, "met3", [(cx, cy), (cx, gap)], 0.8)
    via(d, cx, gap, 1, 3)
    path(d, "met1", [(cx, gap), (outer_ring, gap)], 0.8)
    # bias cell and enable buffer: to the centre strip
    sx, sy = centre_of(pin(bias, "VSS"))
    path(d, "met1", [(sx, sy), (inner_ring, sy)], 0.5)
    sx, sy = centre_of(pin(enbuf, "VSS"))
    path(d, "met1", [(sx, sy), (inner_ring, sy)], 0.5)

    # --- settling assist -----------------------------------------------------------------------
    # SEL and PW straight up from the core's pins, met4 then met3 into the assist's
    for name in ("SEL", "PW"):
        x0, y0, x1, y1 = pin(vref, name)
        x = (x0 + x1) / 2
        ax = centre_of(pin(assist, name))[0]
        if abs(ax - x) > 1e-3:
            raise SystemExit(f"orrtrimwake.py: {name} of refassist is not over the core's own")
        path(d, "met4", [(x, y1 - 0.3), (x, Y_JOIN)], 0.4)
        via(d, x, Y_JOIN, 3, 4)
        path(d, "met3", [(x, Y_JOIN), (x, assist.y + 0.4)], 0.3)
    # logic pins: met3 along the gap to the mid channel, met2 down to the bottom edge
    for name, y in Y_ASSIST_GAP.items():
        px = centre_of(pin(assist, name))[0]
        x = X_ASSIST[name]
        path(d, "met3", [(px, assist.y + 0.4), (px, y), (x, y)], 0.3)
        via(d, x, y, 2, 3)
        path(d, "met2", [(x, y), (x, 0.0)])
        pins[name] = ("met2", (x - 0.15, 0.0, x + 0.15, EDGE))
        if name in Y_ASSIST_DIODE:
            antenna_diode(d, x, Y_ASSIST_DIODE[name])
            via(d, x, Y_ASSIST_DIODE[name], 1, 2)
    # VDD: along the top of the gap to the trunk
    px = centre_of(pin(assist, "VDD"))[0]
    path(d, "met3", [(px, assist.y + 0.4), (px, Y_VDD_GAP), (xa + 4.0, Y_VDD_GAP)], 0.3)
    via_array(d, (xa, Y_VDD_GAP - 0.5, xa + 4.0, Y_VDD_GAP + 0.5), 3, 4)

    # --- IB: bias cell's right edge, up the inner channel, along the gap under the amplifier ----
    ix, iy = centre_of(pin(bias, "IB"))
    path(d, "met2", [(ix, iy), (X_IB, iy), (X_IB, Y_IB)])
    via(d, X_IB, Y_IB, 2, 3)
    ax, ay = centre_of(pin(ea, "IB"))
    path(d, "met3", [(X_IB, Y_IB), (ax, Y_IB)])
    via(d, ax, Y_IB, 2, 3)
    path(d, "met2", [(ax, Y_IB), (ax, ay)])

    # --- ENI and ENBI from the enable buffer ----------------------------------------------------
    ix, iy = centre_of(pin(enbuf, "ENI"))
    via(d, ix, iy, 2, 3)
    # to the bias cell's ENI, whose met3 runs to the cell's top edge (the cell is turned over)
    bx, by = centre_of(pin(bias, "ENI"))
    top = bias.y + bias.h + 1.5
    path(d, "met3", [(bx, by), (bx, top), (ix, top), (ix, iy)])
    # and up the inner channel
    path(d, "met3", [(ix, iy), (X_ENI, iy)])
    via(d, X_ENI, iy, 2, 3)
    path(d, "met2", [(X_ENI, iy), (X_ENI, Y_ENI)])
    via(d, X_ENI, Y_ENI, 2, 3)
    jx, jy = centre_of(pin(enbuf, "ENBI"))
    via(d, jx, jy, 2, 3)
    above = enbuf.y + enbuf.h + 3.0
    path(d, "met3", [(jx, jy), (jx, above), (X_ENBI, above)])
    via(d, X_ENBI, above, 2, 3)
    path(d, "met2", [(X_ENBI, above), (X_ENBI, Y_ENBI)])
    via(d, X_ENBI, Y_ENBI, 2, 3)
    # ENBI down the mid channel to the bias cell's ENBI stub on its bottom edge
    via(d, X_ENBI_MID, above, 2, 3)
    path(d, "met3", [(jx, above), (X_ENBI_MID, above)])
    path(d, "met2", [(X_ENBI_MID, above), (X_ENBI_MID, Y_ENBI_LOW)])
    via(d, X_ENBI_MID, Y_ENBI_LOW, 2, 3)
    hx = bias.point(41.6, 23.5)[0]                  # the bias cell's ENBI stub over its VDD rail
    path(d, "met3", [(X_ENBI_MID, Y_ENBI_LOW), (hx, Y_ENBI_LOW)])
    via(d, hx, Y_ENBI_LOW, 2, 3)
    path(d, "met2", [(hx, Y_ENBI_LOW), (hx, bias.y + 0.3)])

    # --- VREF: outer channel from the core to the capacitor and the amplifier ----------------
    rx, ry = centre_of(pin(vref, "VREF"))
    path(d, "met2", [(rx, ry), (X_VREF, ry), (X_VREF, centre_of(pin(ea, "VREF"))[1])])
    via(d, X_VREF, Y_VREF_CAP, 2, 3)
    kx, ky = centre_of(pin(cref, "VREF"))
    path(d, "met3", [(X_VREF, Y_VREF_CAP), (kx, Y_VREF_CAP)])
    via(d, kx, Y_VREF_CAP, 3, 4)
    path(d, "met4", [(kx, Y_VREF_CAP), (kx, ky)], 1.0)
    qx, qy = centre_of(pin(ea, "VREF"))
    via(d, X_VREF, qy, 1, 2)
    path(d, "met1", [(X_VREF, qy), (qx, qy)], 0.29)

    # --- amplifier's top pins into the tracks above it ----------------------------------------
    def riser(name, y):
        px, py = centre_of(pin(ea, name))
        if name == "VSS":           # the lowest track: straight up on the pin's own met3
            path(d, "met3", [(px, py), (px, y)], 0.3)
            return px
        path(d, "met3", [(px, py), (px, ea.y + ea.h + 0.6)], 0.3)
        via(d, px, ea.y + ea.h + 0.6, 2, 3)
        path(d, "met2", [(px, ea.y + ea.h + 0.6), (px, y)])
        via(d, px, y, 2, 3)
        return px

    x = riser("VSS", Y_VSS_EA)
    path(d, "met3", [(x, Y_VSS_EA), (outer_ring, Y_VSS_EA)])
    via(d, outer_ring, Y_VSS_EA, 1, 3)
    x = riser("VDD", Y_VDD_EA)
    path(d, "met3", [(x, Y_VDD_EA), (xv, Y_VDD_EA)], 0.6)
    via(d, xv, Y_VDD_EA, 3, 4)
    x = riser("ENI", Y_ENI)
    path(d, "met3", [(x, Y_ENI), (X_ENI, Y_ENI)])
    x = riser("ENBI", Y_ENBI)
    path(d, "met3", [(x, Y_ENBI), (X_ENBI, Y_ENBI)])
    x = riser("GATE", Y_GATE)
    path(d, "met3", [(x, Y_GATE), (X_GATE, Y_GATE)])
    via(d, X_GATE, Y_GATE, 2, 3)
    bar_y = passfet.point(0, 14.025)[1]
    path(d, "met2", [(X_GATE, Y_GATE), (X_GATE, bar_y)])
    via(d, X_GATE, bar_y, 1, 2)

    # --- FB: divider tap, up from the divider's met2 to met4, down to the track, the outer channel
    fx, fy = centre_of(pin(fbdiv, "FB"))
    via(d, fx, fy, 2, 4)
    path(d, "met4", [(fx, fy), (fx, Y_FB)])
    via(d, fx, Y_FB, 3, 4)
    path(d, "met3", [(fx, Y_FB), (X_FB, Y_FB)])
    via(d, X_FB, Y_FB, 2, 3)
    qx, qy = centre_of(pin(ea, "FB"))
    path(d, "met2", [(X_FB, Y_FB), (X_FB, qy)])
    via(d, X_FB, qy, 1, 2)
    path(d, "met1", [(X_FB, qy), (qx, qy)], 0.29)

    # --- pass device: ENI below it, ENBI and VSS above it --------------------------------------
    px, py = centre_of(pin(passfet, "ENI"))
    via(d, px, Y_ENI, 2, 3)
    path(d, "met2", [(px, Y_ENI), (px, passfet.y - 0.8)])
    via(d, px, passfet.y - 0.8, 1, 2)
    path(d, "met1", [(px, passfet.y - 0.8), (px, py)], 0.29)
    px, py = centre_of(pin(passfet, "ENBI"))
    turn = passfet.y + passfet.h + 1.2
    path(d, "met1", [(px, py), (px, turn)], 0.29)
    via(d, px, turn, 1, 3)
    path(d, "met3", [(px, turn), (X_ENBI_TOP, turn)])
    via(d, X_ENBI_TOP, turn, 2, 3)
    path(d, "met2", [(X_ENBI_TOP, turn), (X_ENBI_TOP, Y_ENBI)])
    via(d, X_ENBI_TOP, Y_ENBI, 2, 3)
    sx, sy = centre_of(pin(passfet, "VSS"))
    via(d, sx, sy, 1, 2)
    path(d, "met2", [(sx, sy), (sx, top_ring)])
    via(d, sx, top_ring, 1, 2)
    # divider's VSS up to the top ring
    vx2, vy2 = centre_of(pin(fbdiv, "VSS"))
    path(d, "met2", [(vx2, vy2), (vx2, top_ring)])
    via(d, vx2, top_ring, 1, 2)

    # --- VOUT: straps over the pass device's bands ---------------------------------------------
    vdd_band = pin(passfet, "VDD")
    vout_band = pin(passfet, "VOUT")
    left, right = passfet.x + 0.4, passfet.x + passfet.w - 0.4
    vdd_strap = (left, vdd_band[1] + 0.15, xb, vdd_band[3] - 0.15)
    vout_strap = (left, vout_band[1] + 0.15, right, vout_band[3] - 0.15)
    d.box("met3", *vdd_strap)
    d.box("met3", *vout_strap)
    via_array(d, (left, vdd_strap[1], right, vdd_strap[3]), 2, 3, pitch=0.8)
    via_array(d, (left, vout_strap[1], right, vout_strap[3]), 2, 3, pitch=0.8)
    via_array(d, (xa, vdd_strap[1], xb, vdd_strap[3]), 3, 4, pitch=0.8)
    # the pin strap up to the top edge, clear of the ENBI and VSS wires at the device's left end
    out = (X_VOUT_RISER - 0.5, vout_strap[1], right, HEIGHT)
    d.box("met3", *out)
    pins["VOUT"] = ("met3", (out[0], HEIGHT - EDGE, out[2], HEIGHT))
    # amplifier's VOUT and the divider's top on met4
    ox, oy = centre_of(pin(ea, "VOUT"))
    path(d, "met3", [(ox, oy), (X_VOUT_RISER, oy)])
    via(d, X_VOUT_RISER, oy, 3, 4)
    path(d, "met4", [(X_VOUT_RISER, oy), (X_VOUT_RISER, (vout_strap[1] + vout_strap[3]) / 2)], 1.0)
    via_array(d, (X_VOUT_RISER - 0.5, vout_strap[1], X_VOUT_RISER + 0.5, vout_strap[3]), 3, 4)
    dx = fbdiv.point(70.5, 0.3)[0]
    dy = fbdiv.point(70.5, 0.3)[1]
    path(d, "met4", [(dx, dy), (dx, Y_VOUT_FB), (X_VOUT_RISER, Y_VOUT_FB)], 0.6)
    return pins


# ------------------------------------------------------------------------------
# Macro: both rails, the shared supply, pins
# ------------------------------------------------------------------------------
WIDTH = 2 * RAIL_W
SYN_NAMES = {"EN": "EN_SYN", "VOUT": "VOUT_SYN", **{f"TRIM{bit}": f"TRIM_SYN{bit}" for bit in range(4)},
             **{name: f"{name}_SYN" for name in ("BIAS", "DRIVE", "TIMER", "TIMER_TAP", "TICK", "TICK_TAP")}}
X_VSS_PIN = 50.0            # VSS pin on the top edge, over the divider
VSS_PIN_W = 4.0


def mirror_box(b):
    return (WIDTH - b[2], b[1], WIDTH - b[0], b[3])


def build():
    """Returns the library: leaf cells and the top cell orrtrimwake, and the boundary pins."""
    leaves = load_leaves()
    rail = Drawing("rail")
    pins = draw_rail(rail, leaves)
    # VSS pin: 4 um of met3 on a 4 x 4 um met1 pad that joins the top ring, 49 via1 and 49 via2
    # between them, so that each pin takes 10 mA (notes/macro-straps.md)
    pad = (X_VSS_PIN - VSS_PIN_W / 2, HEIGHT - RING_IN - VSS_PIN_W, X_VSS_PIN + VSS_PIN_W / 2, HEIGHT - RING_IN)
    via_array(rail, pad, 1, 3, pitch=0.55)
    rail.box("met3", pad[0], pad[1], pad[2], HEIGHT)
    pins["VSS"] = ("met3", (pad[0], HEIGHT - EDGE, pad[2], HEIGHT))

    macro = Drawing("orrtrimwake")
    for layer, rects in rail.rects.items():
        for b in rects:
            # wires end on the macro's edge, not half a width past it
            b = (max(b[0], 0.0), max(b[1], 0.0), min(b[2], WIDTH), min(b[3], HEIGHT))
            macro.box(layer, *b)
            macro.box(layer, *mirror_box(b))
    # guard ring on VSS around the macro, its centre strip between the rails
    guard_ring(macro, RING_IN, RING_IN, WIDTH - RING_IN, HEIGHT - RING_IN)
    strip = (RAIL_W - 0.5 * RING_W, RING_IN + RING_W, RAIL_W + 0.5 * RING_W, HEIGHT - RING_IN - RING_W)
    tap(macro, "psdm", strip[0] + 0.3, strip[1] + 0.3, strip[2] - 0.3, strip[3] - 0.3)
    macro.box("met1", *strip)
    # VDD: one pin on the top edge over the centre, joining both rails' trunks
    xa = X_VDD[0]
    macro.box("met4", xa, HEIGHT - 6.0, WIDTH - xa, HEIGHT)
    boundary = {}
    for name, (layer, b) in pins.items():
        boundary.setdefault(name, []).append((layer, b))
        if name != "VSS":
            boundary.setdefault(SYN_NAMES[name], []).append((layer, mirror_box(b)))
        else:
            boundary[name].append((layer, mirror_box(b)))
    boundary["VDD"] = [("met4", (xa, HEIGHT - EDGE, WIDTH - xa, HEIGHT))]
    for name, shapes in boundary.items():
        for layer, b in shapes:
            macro.label(layer, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, pin=b)

    # GDS: the leaves once each, placed twice by reference
    lib = macro.library()
    top = lib.cells[0]
    for leaf in leaves.values():
        lib.add(leaf.cell)
        for mirrored in (False, True):
            sx, sy = leaf.orientation
            x = leaf.x
            if mirrored:
                sx, x = -sx, WIDTH - leaf.x - leaf.w
            ox = x if sx > 0 else x + leaf.w
            oy = leaf.y if sy > 0 else leaf.y + leaf.h
            rotation = 3.141592653589793 if sx < 0 else 0.0
            reflect = (sx, sy) in (MX, MY)
            top.add(gdstk.Reference(leaf.cell, (ox, oy), rotation=rotation, x_reflection=reflect))
    return lib, boundary


# ------------------------------------------------------------------------------
# LEF abstract: size, pins, and obstructions over all the rest
# ------------------------------------------------------------------------------
LEF_LAYER = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
# gate area on each input pin (um2): enbuf's first inverter, the reference's trim inverter, and
# in the settling assist the gates that BIAS, DRIVE, TIMER_TAP and TIMER reach
GATE_AREA = {"EN": 0.225, "TRIM": 0.84, "BIAS": 0.92, "DRIVE": 1.47, "TIMER_TAP": 0.84, "TIMER": 1.26}
TICK_DIFF_AREA = 0.2436     # drains of either of the assist's output inverters
DIODE_AREA = round(DIODE_SIDE * DIODE_SIDE, 4)


def pin_kind(name):
    if name in ("VDD",):
        return "INOUT", "POWER"
    if name == "VSS":
        return "INOUT", "GROUND"
    if name.startswith("VOUT"):
        return "OUTPUT", "POWER"
    if name.startswith("TICK"):
        return "OUTPUT", "SIGNAL"
    return "INPUT", "SIGNAL"


def lef_text(boundary):
    """The macro's abstract. Each metal layer is obstructed over the whole macro but the pin strip
    (EDGE deep) along the edge where that layer has pins, which holds nothing but the pins."""
    f = lambda v: f"{v:.3f}"  # noqa: E731
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO orrtrimwake",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN orrtrimwake 0 0 ;",
             f"  SIZE {f(WIDTH)} BY {f(HEIGHT)} ;", "  SYMMETRY X Y ;"]
    for name in sorted(boundary):
        direction, use = pin_kind(name)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if direction == "OUTPUT" and use == "SIGNAL":
            lines += [f"    ANTENNADIFFAREA {TICK_DIFF_AREA} ;"]
        elif use == "SIGNAL":
            gate = GATE_AREA[next(key for key in GATE_AREA if name.startswith(key))]
            lines += [f"    ANTENNAGATEAREA {gate} ;", f"    ANTENNADIFFAREA {DIODE_AREA} ;"]
        lines.append("    PORT")
        for layer, b in boundary[name]:
            lines += [f"      LAYER {LEF_LAYER[layer]} ;", f"        RECT {' '.join(f(v) for v in b)} ;"]
        lines += ["    END", f"  END {name}"]
    bottom = {layer for shapes in boundary.values() for layer, b in shapes if b[1] < 1e-6}
    top = {layer for shapes in boundary.values() for layer, b in shapes if b[3] > HEIGHT - 1e-6}
    lines.append("  OBS")
    for layer in ("li1", "met1", "met2", "met3", "met4", "met5"):
        y0 = EDGE if layer in bottom else 0.0
        y1 = HEIGHT - EDGE if layer in top else HEIGHT
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 {f(y0)} {f(WIDTH)} {f(y1)} ;"]
    lines += ["  END", "END orrtrimwake", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the assembled macro's layout as GDS and its LEF abstract.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "orrtrimwake.gds"))
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "orrtrimwake.lef"))
    args = parser.parse_args()
    lib, boundary = build()
    for path in (args.out, args.lef):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.out)
    Path(args.lef).write_text(lef_text(boundary))


if __name__ == "__main__":
    main()
