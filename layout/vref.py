#!/usr/bin/env python3
# ==============================================================================
# vref.py  drawn reference core, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))
import vref_netlist as sizes  # noqa: E402
from kit import (END_TERM, HVI_ENC, LICON, MID_TERM, PC_DIFF, PC_PDIFF, Drawing, Mos, mim, ring,  # noqa: E402
                 strip_to, tap, via_stack, run)

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# x = 0 is the centre of M2; y = 0 the bottom of its diffusion
BAND_MID = 3.715            # vertical centre of the matched band
VREF_Y, VMID_Y = 2.0, 5.0   # band lines on met2
VSS_TOP_Y, VSS_BOT_Y = 13.3, -5.95
TRACKS_TOP = (14.0, 14.8, 15.6)
TRACKS_BOT = (-6.7, -7.5, -8.3, -9.1, -9.9)
BAND_EDGE = 37.0            # outer p-taps of the band
VDD_X, SHIELD_X = -37.5, -34.5
VMID_X = -26.3              # VMID from the ladder down to the band
VREF_X = -10.0              # VREF from the tree's wells down to M2

CHAIN_COLUMNS = 3           # a side
CHAIN_PITCH = 3.2
CHAIN_INNER = 27.62         # diffusion edge of the innermost chain column
M3_PITCH = 1.5
M3_INNER = 20.2             # diffusion edge of the inner M3 dummy

Y0 = 26.0                   # tree row 0 (tap15)
XT = -27.0                  # tree column 0
TREE_PITCH = 13.6
LADDER_X = (-32.0, -29.0)
YI = Y0 + 35.0              # inverter row (its VSS rail)
TREE_TAP = (Y0 - 1.5, Y0 + 30.3)  # bottom and top of each tree column's substrate tap
KICK_Y = 17.0               # xkick diffusion bottom
CAP_X, CAP_Y = -16.5, Y0 - 6.0

W_LINE = 0.3                # met1/met2 lines
W_RAIL = 0.5
W_PIN = 0.4                 # SEL and PW on met4
PIN_PITCH = 0.9             # SEL to PW, as on the assist's edge


# Diode stack: M2 in its deep n-well, M3 in four segments about it
# ------------------------------------------------------------------------------
def draw_m2(d):
    finger = sizes.M2_W / sizes.M2_NF
    length = 2 * END_TERM + (sizes.M2_NF - 1) * MID_TERM + sizes.M2_NF * sizes.M2_L
    dummy_length = 2 * END_TERM + sizes.M2_L
    x0 = -length / 2
    m2 = Mos(d, "nlv", x0, 0, finger, sizes.M2_L, "c" * (sizes.M2_NF + 1))
    # Dummies on PW, the well's own potential. Tied to VREF, Magic gave one of them the
    # whole n+ area of VREF (the ring's n-taps too) as a source junction into PW.
    left = Mos(d, "nlv", x0 - 0.27 - dummy_length, 0, finger, sizes.M2_L, "cc")
    right = Mos(d, "nlv", -x0 + 0.27, 0, finger, sizes.M2_L, "cc")

    # VREF bus over the gate pads: drains and gates
    bus_y0, bus_y1 = finger + 0.10, finger + 0.50
    d.box("met1", x0 + END_TERM + 0.5, bus_y0, -x0 - END_TERM - 0.5, bus_y1)
    for mos in (left, m2, right):
        for k in range(len(mos.gates)):
            mos.gate_pad(k, "hi")
    for k, box in enumerate(m2.boxes):
        x = (box[0] + box[2]) / 2
        if k % 2:
            strip_to(d, box, bus_y0 + 0.1)
            d.via1(x, VREF_Y)
        else:
            d.via1(x, VMID_Y)

    # PW taps, then the n-well ring of the deep n-well on VREF
    px0, px1 = left.bbox()[0] - 0.27 - 0.41, right.bbox()[2] + 0.27 + 0.41
    py0, py1 = -0.27 - 0.41, finger + 0.70 + 0.41
    ring(d, "psdm", px0, py0, px1, py1, 0.41)
    nx0, ny0, nx1, ny1 = px0 - 0.3, py0 - 0.3, px1 + 0.3, py1 + 0.3
    ring_width = 1.6
    for (a, b, c, e) in [(nx0 - ring_width, ny0 - ring_width, nx1 + ring_width, ny0),
                         (nx0 - ring_width, ny1, nx1 + ring_width, ny1 + ring_width),
                         (nx0 - ring_width, ny0, nx0, ny1), (nx1, ny0, nx1 + ring_width, ny1)]:
        d.box("nwell", a, b, c, e)
    d.box("dnwell", nx0 - 1.1, ny0 - 1.1, nx1 + 1.1, ny1 + 1.1)
    inset = (ring_width - 0.41) / 2
    sides = ring(d, "nsdm", nx0 - ring_width + inset, ny0 - ring_width + inset,
                 nx1 + ring_width - inset, ny1 + ring_width - inset, 0.41, metal_sides=True)
    for box in sides:
        d.via1((box[0] + box[2]) / 2, VREF_Y)

    # dummies to the tap ring
    for mos, tap_x in ((left, px0 + 0.205), (right, px1 - 0.205)):
        for box in mos.boxes:
            strip_to(d, box, bus_y1)
        xs = [(box[0] + box[2]) / 2 for box in mos.boxes] + [tap_x]
        d.box("met1", min(xs) - 0.115, bus_y0, max(xs) + 0.115, bus_y1)
        d.mcon(tap_x, (bus_y0 + bus_y1) / 2)

    # PW takeoff at the upper right corner of the tap ring
    pw = (px1 - 0.205, py1 - 0.205)
    d.stack(pw[0], pw[1], 3)
    return {"pw": pw, "vref_bus": (bus_y0 + bus_y1) / 2, "ring_outer": nx1 + ring_width}


def m3_columns(side):
    """Diffusion x ranges of the M3 array on one side, inner first: dummy, M3, M3, dummy."""
    out = []
    for k in range(4):
        inner = M3_INNER + k * M3_PITCH
        out.append((side * inner, side * (inner + sizes.M3_W)))
    return [tuple(sorted(pair)) for pair in out]


def draw_m3(d):
    """Four segments about M2 (xm3_0 and xm3_1 outer, xm3_2 and xm3_3 inner), dummies at the ends."""
    length = 2 * END_TERM + sizes.M3_L
    y0 = BAND_MID - length / 2
    ends = {}
    for side, name in ((-1, "left"), (1, "right")):
        pad_side = "lo" if side < 0 else "hi"
        for k, (x0, x1) in enumerate(m3_columns(side)):
            mos = Mos(d, "nlv", x0, y0, sizes.M3_W, sizes.M3_L, "cc", vertical=True)
            dummy = k in (0, 3)
            at = (0.0 if dummy else VMID_Y) - y0
            pad = mos.gate_pad(0, pad_side, at=at)
            bottom, top = mos.boxes
            if dummy:
                d.vwire("met1", pad[0], pad[1], VSS_BOT_Y, 0.29)
                strip_to(d, bottom, VSS_BOT_Y)
                strip_to(d, top, VSS_TOP_Y)
            else:
                d.via1(*pad)
                ends[(name, k)] = (mos.term_xy(0), mos.term_xy(1), pad, top)
    # xm3_0: left outer, drain (top) on VMID with its gate
    (_, top_xy, pad, top) = ends[("left", 2)]
    d.vwire("met1", pad[0], pad[1], top_xy[1], 0.29)
    d.box("met1", pad[0] - 0.145, top[1], top[2], top[3])
    # xm3_3: right inner, source (top) on VSS
    strip_to(d, ends[("right", 1)][3], VSS_TOP_Y)
    # crossings: m3_1 (bottom), m3_2 (top), m3_3 (bottom)
    crossings = [
        (ends[("left", 2)][0], ends[("right", 2)][0], TRACKS_BOT[3]),
        (ends[("right", 2)][1], ends[("left", 1)][1], TRACKS_TOP[2]),
        (ends[("left", 1)][0], ends[("right", 1)][0], TRACKS_BOT[4]),
    ]
    for (a, b, track) in crossings:
        cross(d, a, b, track)


def cross(d, a, b, track):
    """Terminal a to terminal b: met2 jogs to a met3 track."""
    for (x, y) in (a, b):
        d.via1(x, y)
        d.vwire("met2", x, y, track, W_LINE)
        d.via2(x, track)
    d.hwire("met3", a[0], b[0], track, 0.4)


# ------------------------------------------------------------------------------
# Native chain: three columns a side, taken in mirrored pairs
# ------------------------------------------------------------------------------
def chain_column_x(side, k):
    """Diffusion x range of chain column k (0 = outermost) on one side."""
    inner = CHAIN_INNER + (CHAIN_COLUMNS - 1 - k) * CHAIN_PITCH
    return tuple(sorted((side * inner, side * (inner + sizes.CHAIN_W))))


def chain_dummy(d, x0, y0, pad_side, vss_y):
    """Native dummy on its own diffusion, every terminal on VSS."""
    mos = Mos(d, "nat", x0, y0, sizes.CHAIN_W, sizes.CHAIN_L, "cc", vertical=True, metal=False)
    pad = mos.gate_pad(0, pad_side)
    edge = pad[0] + (0.165 if pad_side == "hi" else -0.165)
    for box in mos.boxes:
        cy = (box[1] + box[3]) / 2
        d.box("li", box[0] if pad_side == "hi" else edge, cy - LICON / 2,
              edge if pad_side == "hi" else box[2], cy + LICON / 2)
    d.box("li", pad[0] - 0.165, mos.boxes[0][1], pad[0] + 0.165, mos.boxes[1][3])
    d.vwire("met1", pad[0], pad[1], vss_y, 0.29)


def chain_span():
    """Segments a column, dummy length, chain length and column height."""
    per_column = sizes.CHAIN_SEGMENTS // (2 * CHAIN_COLUMNS)
    dummy_length = 2 * END_TERM + sizes.CHAIN_L
    length = 2 * END_TERM + per_column * sizes.CHAIN_L + (per_column - 1) * 0.3
    return per_column, dummy_length, length, length + 2 * (dummy_length + 0.3)


def draw_chain(d):
    per_column, dummy_length, length, total = chain_span()
    y_bottom = BAND_MID - total / 2
    y_chain = y_bottom + dummy_length + 0.3
    columns = {}
    for side in (-1, 1):
        pad_side = "hi" if side < 0 else "lo"
        for k in range(CHAIN_COLUMNS):
            x0, x1 = chain_column_x(side, k)
            chain_dummy(d, x0, y_bottom, pad_side, VSS_BOT_Y)
            chain_dummy(d, x0, y_chain + length + 0.3, pad_side, VSS_TOP_Y)
            mos = Mos(d, "nat", x0, y_chain, sizes.CHAIN_W, sizes.CHAIN_L,
                      "c" + "s" * (per_column - 1) + "c", vertical=True)
            pads = [mos.gate_pad(g, pad_side) for g in range(per_column)]
            d.vwire("met1", pads[0][0], pads[0][1], pads[-1][1], 0.29)
            d.via1(pads[0][0], VREF_Y)
            columns[(side, k)] = (mos, pads)
        # native marks over the side
        xs = [chain_column_x(side, k) for k in range(CHAIN_COLUMNS)]
        lo = min(x for pair in xs for x in pair) - (0.13 if side < 0 else 0.45)
        hi = max(x for pair in xs for x in pair) + (0.45 if side < 0 else 0.13)
        for layer in ("hvi", "lvtn", "lvid"):
            d.box(layer, lo - 0.2, y_bottom - 0.3, hi + 0.2, y_bottom + total + 0.3)

    # serpentine: L1 R1 L2 R2 L3 R3 from VDD to VREF; a column runs down when its index is even
    order = []
    for k in range(CHAIN_COLUMNS):
        order += [(-1, k), (1, k)]
    ends = []
    for n, key in enumerate(order):
        mos, pads = columns[key]
        bottom, top = mos.term_xy(0), mos.term_xy(len(mos.terms) - 1)
        ends.append((top, bottom) if n % 2 == 0 else (bottom, top))
    # joins between consecutive columns: bottom, top, bottom, ...
    tracks_bottom, tracks_top = list(TRACKS_BOT[:3]), list(TRACKS_TOP[:2])
    for n in range(len(order) - 1):
        a, b = ends[n][1], ends[n + 1][0]
        track = tracks_bottom.pop(0) if n % 2 == 0 else tracks_top.pop(0)
        cross(d, a, b, track)
    vdd_end = ends[0][0]
    # VREF end: top terminal of the last column, joined to its gate strip
    mos, pads = columns[order[-1]]
    box = mos.boxes[-1]
    d.vwire("met1", pads[-1][0], pads[-1][1], (box[1] + box[3]) / 2, 0.29)
    d.box("met1", min(box[0], pads[-1][0] - 0.145), box[1], max(box[2], pads[-1][0] + 0.145), box[3])
    return {"vdd": vdd_end, "top": y_bottom + total, "bottom": y_bottom}


# ------------------------------------------------------------------------------
# Band substrate taps and supply lines
# ------------------------------------------------------------------------------
def draw_band_supplies(d, top, bottom):
    for side in (-1, 1):
        for x in (BAND_EDGE, M3_INNER + 3 * M3_PITCH + sizes.M3_W + 0.52 + 0.45 + 0.205):
            cx = side * x
            box = tap(d, "psdm", cx - 0.205, bottom, cx + 0.205, top)
            d.box("met1", box[0], VSS_BOT_Y, box[2], VSS_TOP_Y)
    d.hwire("met1", -BAND_EDGE, BAND_EDGE, VSS_TOP_Y, W_RAIL)
    d.hwire("met1", -BAND_EDGE, BAND_EDGE, VSS_BOT_Y, W_RAIL)
    d.hwire("met2", -BAND_EDGE, BAND_EDGE, VREF_Y, W_LINE)


# ------------------------------------------------------------------------------
# Ladder: diode-connected PMOS, each in its own n-well on its source
# ------------------------------------------------------------------------------
def ladder_unit(d, xc, yc, dummy=False):
    """Source and well down (via at yc - 1), gate and drain up (via at yc + 1)."""
    w = sizes.LADDER_W
    mos = Mos(d, "plv", xc - w / 2, yc - END_TERM - sizes.LADDER_L / 2, w, sizes.LADDER_L, "cc",
              vertical=True, metal=False)
    source, drain = mos.boxes
    pad = mos.gate_pad(0, "hi", PC_PDIFF, metal=False)
    d.box("li", drain[2], drain[1], pad[0] + 0.165, drain[3])
    well = tap(d, "nsdm", xc - w / 2, mos.y - 0.69, xc + w / 2, mos.y - 0.28)
    d.box("li", source[0], well[1], source[2], source[3])
    d.box("nwell", xc - w / 2 - 0.2, mos.y - 0.89, xc + w / 2 + 0.2, mos.y + mos.length + 0.2)
    d.mcon(xc, (drain[1] + drain[3]) / 2)
    if dummy:
        d.vwire("met1", xc, (well[1] + well[3]) / 2, (drain[1] + drain[3]) / 2, 0.32)
        return (well[1] + well[3]) / 2
    d.vwire("met1", xc, (drain[1] + drain[3]) / 2, yc + 1.0, 0.32)
    d.via1(xc, yc + 1.0)
    d.via1(xc, yc - 1.0)
    return None


def ladder_y(k):
    return Y0 + 29.0 - 2.0 * k


def tap_y(k):
    """Row of ladder node k (0 = VSS, 16 = VMID); the tree's level-0 input rows share it."""
    return Y0 + 2.0 * (15 - k)


def draw_ladder(d):
    for k in range(16):
        ladder_unit(d, LADDER_X[k % 2], ladder_y(k))
    # dummies at both ends of each column, on VSS
    col_a, col_b = LADDER_X
    for (x, y) in ((col_a, ladder_y(-2)), (col_a, ladder_y(16))):
        tap_row = ladder_unit(d, x, y, dummy=True)
        d.hwire("met1", SHIELD_X, x, tap_row, 0.23)
    tap_row = ladder_unit(d, col_b, ladder_y(17), dummy=True)
    d.hwire("met1", SHIELD_X, col_b, tap_row, 0.23)
    ladder_unit(d, col_b, ladder_y(-1), dummy=True)
    d.via1(col_b, tap_y(0))


# ------------------------------------------------------------------------------
# Tap tree: one column a level, its rows at the midpoints of the level before
# ------------------------------------------------------------------------------
HEADER_LOW, HEADER_HIGH = Y0 + 31.5, Y0 + 32.3
# gate lines within a column: (device, net) -> x offset
LINES = {("n", "low"): 2.475, ("n", "high"): 3.875, ("p", "high"): 7.935, ("p", "low"): 9.335}
INV_A, INV_B = 4.5, 7.0      # inverter offsets within a column


def tree_row_y(level, m):
    return Y0 + 2 ** (level + 1) * m + (2 ** level - 1)


def draw_tree(d):
    w, l = sizes.TG_NW, sizes.TG_NL
    joins = {}
    for level in range(4):
        xl = XT + level * TREE_PITCH
        channel = xl + 12.9
        rows = 16 >> level
        # substrate tap (VSS, up to the inverters' rail), well and well tap (VREF)
        box = tap(d, "psdm", xl, TREE_TAP[0], xl + 0.42, TREE_TAP[1])
        d.box("met1", box[0], box[1], box[2], YI + 0.25)
        box = tap(d, "nsdm", xl + 11.39, Y0 - 0.6, xl + 11.81, Y0 + 29.7)
        d.box("met1", box[0], Y0 - 3.0, box[2], box[3])
        d.via1(xl + 11.6, Y0 - 3.0)
        d.box("nwell", xl + 5.93, Y0 - 1.06, xl + 12.21, Y0 + 30.16)
        lowest = {}
        for m in range(rows):
            a_y = tree_row_y(level, m)
            b_y = a_y + 0.5
            net_n = "low" if m % 2 == 0 else "high"
            net_p = "high" if m % 2 == 0 else "low"
            for dev, x, kind, net, dist in (("n", xl + 0.87, "nhv", net_n, PC_DIFF),
                                            ("p", xl + 6.33, "phv", net_p, PC_PDIFF)):
                mos = Mos(d, kind, x, a_y - 0.66, w, l, "cc")
                line = xl + LINES[(dev, net)]
                pad = mos.gate_pad(0, "lo", dist, at=line - x)
                lowest[(dev, net)] = min(lowest.get((dev, net), 1e9), pad[1])
                a_box, b_box = mos.boxes
                strip_to(d, a_box, a_y + 0.16)
                d.via1((a_box[0] + a_box[2]) / 2, a_y)
                strip_to(d, b_box, b_y + 0.16)
                d.via1((b_box[0] + b_box[2]) / 2, b_y)
            # input track from the channel before (column 0: the ladder's rows)
            if level == 0:
                start = SHIELD_X if m == 15 else LADDER_X[0]
            else:
                start = xl - 0.7
                d.via1(start, a_y)
            d.hwire("met2", start, xl + 6.475, a_y, W_LINE)
            d.hwire("met2", xl + 5.335, channel, b_y, W_LINE)
            d.via1(channel, b_y)
        for m in range(rows // 2):
            y0, y1 = tree_row_y(level, 2 * m) + 0.5, tree_row_y(level, 2 * m + 1) + 0.5
            d.vwire("met1", channel, y0, y1, 0.29)
            joins[(level, m)] = (channel, y0, y1)
        # gate lines up to the header
        for (dev, net), offset in LINES.items():
            header = HEADER_LOW if net == "low" else HEADER_HIGH
            d.vwire("met1", xl + offset, lowest[(dev, net)], header, 0.29)
            d.via1(xl + offset, header)
        d.hwire("met2", xl + LINES[("n", "low")], xl + LINES[("p", "low")], HEADER_LOW, W_LINE)
        d.hwire("met2", xl + LINES[("n", "high")], xl + INV_B + 1.465, HEADER_HIGH, W_LINE)
    # one HV marker over every column, past the substrate taps' ends by the kit's enclosure
    d.box("hvi", XT - 0.3, TREE_TAP[0] - HVI_ENC, XT + 3 * TREE_PITCH + 12.31, TREE_TAP[1] + HVI_ENC)
    # wells on VREF
    d.hwire("met2", XT + 11.6, XT + 3 * TREE_PITCH + 11.6, Y0 - 3.0, W_LINE)
    return joins[(3, 0)]


# ------------------------------------------------------------------------------
# Trim inverters: two a bit above its tree column
# ------------------------------------------------------------------------------
def inverter(d, x):
    nmos = Mos(d, "nlv", x, YI + 0.9, sizes.INV_NW, sizes.INV_NL, "cc")
    pmos = Mos(d, "plv", x, YI + 1.95, sizes.INV_PW, sizes.INV_PL, "cc")
    g0, g1 = nmos.gates[0]
    d.box("poly", x + g0, YI + 0.9 + sizes.INV_NW, x + g1, YI + 1.95)
    pad = (x + (g0 + g1) / 2, YI + 1.595)
    d.poly_contact(*pad)
    d.mcon(*pad)
    strip_to(d, nmos.boxes[0], YI + 0.25)
    strip_to(d, pmos.boxes[0], YI + 2.95)
    drain = ((nmos.boxes[1][0] + nmos.boxes[1][2]) / 2, (nmos.boxes[1][1] + nmos.boxes[1][3]) / 2)
    d.vwire("met1", drain[0], drain[1], (pmos.boxes[1][1] + pmos.boxes[1][3]) / 2, 0.23)
    return pad, drain


def draw_inverters(d):
    x0 = XT + INV_A - 0.5
    x1 = XT + 3 * TREE_PITCH + INV_B + 2.11
    tap(d, "psdm", x0, YI + 0.045, x1, YI + 0.455)
    tap(d, "nsdm", x0, YI + 2.75, x1, YI + 3.16)
    d.box("nwell", x0 - 0.2, YI + 1.7, x1 + 0.2, YI + 3.45)
    d.hwire("met1", SHIELD_X, x1, YI + 0.25, W_RAIL)
    d.hwire("met1", VDD_X, x1, YI + 2.95, W_RAIL)
    d.via1(VDD_X, YI + 2.95)
    pins = []
    for bit in range(4):
        xl = XT + bit * TREE_PITCH
        pad_a, drain_a = inverter(d, xl + INV_A)
        pad_b, drain_b = inverter(d, xl + INV_B)
        d.hwire("met1", drain_a[0], pad_b[0], pad_b[1], 0.23)
        # TRIM pin up over the VDD rail
        d.via1(*pad_a)
        d.vwire("met2", pad_a[0], pad_a[1], YI + 4.3, W_LINE)
        pins.append((pad_a[0], YI + 4.3))
        # low output down to the lower jumper, under the upper one on met1
        d.via1(*drain_a)
        d.vwire("met2", drain_a[0], drain_a[1], HEADER_HIGH + 0.6, W_LINE)
        d.via1(drain_a[0], HEADER_HIGH + 0.6)
        d.vwire("met1", drain_a[0], HEADER_HIGH + 0.6, HEADER_LOW, 0.29)
        d.via1(drain_a[0], HEADER_LOW)
        # high output down to the upper jumper
        d.via1(*drain_b)
        d.vwire("met2", drain_b[0], drain_b[1], HEADER_HIGH, W_LINE)
    return pins


# ------------------------------------------------------------------------------
# Kick device on VMID, hold capacitor on PW
# ------------------------------------------------------------------------------
def draw_kick(d):
    x0 = -33.2
    mos = Mos(d, "nhv", x0, KICK_Y, sizes.TG_NW, sizes.TG_NL, "cc")
    pad = mos.gate_pad(0, "lo")
    d.via1(*pad)
    d.hwire("met2", VDD_X, pad[0], pad[1], W_LINE)
    left, right = mos.boxes
    top = KICK_Y + 0.9
    strip_to(d, left, top)
    strip_to(d, right, top)
    d.hwire("met1", (left[0] + left[2]) / 2, (right[0] + right[2]) / 2, top, 0.23)
    x, y = (right[0] + right[2]) / 2, KICK_Y + sizes.TG_NW / 2
    d.hwire("met1", x, VMID_X, y, 0.23)
    d.via1(VMID_X, y)
    bbox = mos.bbox()
    d.box("hvi", bbox[0] - 0.35, pad[1] - 0.4, bbox[2] + 0.35, bbox[3] + 0.35)


def draw_hold(d, takeoff, pw_x):
    """Hold capacitor on PW: its last strip down to the tap ring's takeoff, then to the pin column."""
    side = sizes.HOLD_SIDE
    strips = mim(d, CAP_X, CAP_Y, side, side)
    d.vwire("met4", strips[-1], CAP_Y + 1.0, takeoff[1], W_PIN)
    d.hwire("met4", takeoff[0], pw_x, takeoff[1], W_PIN)
    d.via3(*takeoff)
    # bottom plate on VSS, widened over the ladder to reach the shield
    d.box("met3", SHIELD_X - 0.3, CAP_Y - 0.14, CAP_X + side + 0.14, CAP_Y + side + 0.14)
    via_stack(d, SHIELD_X, Y0 + 15.0, 1, 3)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def check_sizes(stack):
    """Stops where a size in cells/vref_netlist.py no longer fits the floorplan."""
    models = (getattr(sizes, "LADDER_MODEL", "pfet_01v8"), sizes.TG_N_MODEL, sizes.TG_P_MODEL)
    rules = [
        (models == ("pfet_01v8", "nfet_g5v0d10v5", "pfet_g5v0d10v5"), f"device models {models}"),
        (not getattr(sizes, "HOLD_VMID_SIDE", 0), "a second hold capacitor"),
        (sizes.M3_SEGMENTS == 4 and sizes.M3_NF == 1, "M3 as four single-finger segments"),
        (sizes.LADDER_NF == 1 and sizes.LADDER_W <= 1.0 and sizes.LADDER_L <= 0.5, "ladder units"),
        (sizes.CHAIN_SEGMENTS % (2 * CHAIN_COLUMNS) == 0, "chain columns of equal length"),
        (sizes.CHAIN_W <= CHAIN_PITCH - 1.1, "chain column pitch"),
        (chain_span()[3] / 2 < min(VSS_TOP_Y - BAND_MID, BAND_MID - VSS_BOT_Y) - 0.3, "chain height"),
        (END_TERM + sizes.M3_L / 2 < min(VSS_TOP_Y - BAND_MID, BAND_MID - VSS_BOT_Y) - 0.5, "M3 length"),
        (stack["ring_outer"] + 0.34 <= M3_INNER, "M2's deep n-well clear of M3"),
        (sizes.HOLD_SIDE <= 40.0, "hold capacitor over the tree"),
        ((sizes.TG_NW, sizes.TG_NL) == (sizes.TG_PW, sizes.TG_PL) == (0.42, 4.0), "tree columns"),
        (sizes.INV_NW == sizes.INV_PW == 0.42 and sizes.INV_NL == sizes.INV_PL == 1.0, "inverters"),
    ]
    failed = [what for ok, what in rules if not ok]
    if failed:
        raise SystemExit("vref.py: the floorplan does not fit: " + ", ".join(failed))


def build():
    d = Drawing("vref")
    stack = draw_m2(d)
    check_sizes(stack)
    draw_m3(d)
    chain = draw_chain(d)
    draw_band_supplies(d, chain["top"], chain["bottom"])
    draw_ladder(d)
    pw_join = draw_tree(d)
    trim_pins = draw_inverters(d)
    draw_kick(d)
    sel_x = pw_join[0]
    pw_x = sel_x - PIN_PITCH
    draw_hold(d, stack["pw"], pw_x)

    # VMID: band line, down from the ladder's end
    d.hwire("met2", VMID_X, M3_INNER + 2 * M3_PITCH + sizes.M3_W + 0.3, VMID_Y, W_LINE)
    d.vwire("met2", VMID_X, VMID_Y, tap_y(16), W_LINE)
    d.hwire("met2", LADDER_X[1], VMID_X, tap_y(16), W_LINE)

    # VREF: the wells' line down to M2's bus
    d.vwire("met2", VREF_X, Y0 - 3.0, stack["vref_bus"], W_LINE)
    d.via1(VREF_X, stack["vref_bus"])

    # SEL: the tree's output down to met4 over the band, then straight to the bottom edge
    x, y0, _ = pw_join
    d.vwire("met2", x, y0, 10.8, W_LINE)
    d.via2(x, 10.8)
    d.via3(x, 10.8)

    # VDD: left edge, to the chain's drain end and the kick gate
    top = YI + 4.3
    d.vwire("met2", VDD_X, 13.8, top, W_LINE)
    vx, vy = chain["vdd"]
    d.via1(vx, vy)
    d.vwire("met2", vx, vy, 13.8, W_LINE)
    d.hwire("met2", VDD_X, vx, 13.8, W_LINE)

    # VSS: shield between VDD and the ladder, band line to the inverters' rail
    d.vwire("met1", SHIELD_X, VSS_TOP_Y, YI + 0.25, W_LINE)
    d.via1(SHIELD_X, tap_y(0))

    # labels
    d.label("met2", "VDD", VDD_X, top, pin=(VDD_X - 0.15, top - 0.3, VDD_X + 0.15, top + 0.15))
    d.label("met1", "VSS", SHIELD_X, YI + 0.25, pin=(SHIELD_X - 0.15, YI, SHIELD_X + 0.15, YI + 0.5))
    for bit, (x, y) in enumerate(trim_pins):
        d.label("met2", f"TRIM{bit}", x, y, pin=(x - 0.15, y - 0.3, x + 0.15, y + 0.15))
    d.label("met2", "VREF", BAND_EDGE, VREF_Y, pin=(BAND_EDGE - 0.3, VREF_Y - 0.15, BAND_EDGE + 0.15, VREF_Y + 0.15))
    d.label("met2", "VMID", VMID_X, 10.0)

    # SEL and PW on met4 to the bottom edge, side by side, opposite the assist's own pins
    edge = min(r[1] for rects in d.rects.values() for r in rects)
    d.box("met4", sel_x - W_PIN / 2, edge, sel_x + W_PIN / 2, 10.8)
    d.box("met4", pw_x - W_PIN / 2, edge, pw_x + W_PIN / 2, stack["pw"][1])
    for name, px in (("SEL", sel_x), ("PW", pw_x)):
        d.label("met4", name, px, edge + 0.25, pin=(px - W_PIN / 2, edge, px + W_PIN / 2, edge + 0.5))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "vref", "Write the reference core's layout as GDS.")
