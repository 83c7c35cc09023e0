#!/usr/bin/env python3
# ==============================================================================
# bias.py  drawn beta-multiplier bias cell, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import (END_TERM, MID_TERM, PC_PDIFF, VIA3, Drawing, Mos, centre, resistor,  # noqa: E402
                 strip_to, tap, via_stack, run)

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# y = 0 is the bottom of the matched NMOS row, x = 0 the left edge of its first dummy
UNIT_W, UNIT_L = 2.0, 4.0   # xm1 unit: xm1, xm2a-d, xo1, xo2, xsense
UNIT_PITCH = 3.0
ROW = ("dummy", "xo1", "xm2a", "xm2b", "xm1", "xm2c", "xm2d", "xo2", "dummy")
SENSE_X = 28.0

VSS_Y = -2.0                # substrate tap and rail
RTOP_Y = -1.0               # met2 under the row
IB_Y, NBIAS_Y, PBIAS_Y = 5.6, 6.4, 7.2
MIRROR_Y = 8.6              # bottom of the PMOS diffusion
VDD_Y = 13.555              # well tap and rail
WELL = (4.8, 8.2, 25.6, 14.0)

MIRROR_W, MIRROR_L = 4.0, 2.0
SWITCH_W, SWITCH_L = 0.42, 0.5
KICK_L = 8.0
OFFP_X, OFFP_Y = 23.0, 9.0  # xoffp and xreset, one diffusion
KICK_X, KICK_Y = 31.2, 1.0  # xkick, xken and xoffn, one diffusion
HOLD_X, HOLD_Y = 5.0, 14.1  # xhold2 and xhold1, one diffusion above the VDD rail
HOLD_L = 20.0
HOLD_WELL = (4.8, 13.0, 46.1, 14.8)
ENBI_RISE_X = 40.85         # ENBI up on met1 from xoffn's pad, clear of NBIAS's via

# Three segments, as in the schematic. Each adds a pair of contact heads (about 0.5 kOhm in
# the kit's model), so the count is kept low and the length is cut to 3 x 45.7 um.
RES_W = 0.69
RES_SEGMENTS = (45.7, 45.7, 45.7)
RES_X, RES_TOP, RES_PITCH = 2.58, -4.0, 2.0

CAP = (44.0, 4.0, 8.0)      # MIM x, y, side
ENI_Y = -0.5                # ENI along met3
KICK_TRACK_Y = 4.465        # KICK along met3, through xsense's drain

LEFT, RIGHT = -0.5, 48.4
VSS_RIGHT = 51.0
W_LINE = 0.3
W_RAIL = 0.5


def hop(d, x, y, track, width=W_LINE):
    """Contact strip at (x, y) up or down on met1 to a met2 track."""
    d.vwire("met1", x, y, track, width)
    d.via1(x, track)


# ------------------------------------------------------------------------------
# Matched NMOS row: xo1 xm2a xm2b xm1 xm2c xm2d xo2, a dummy at each end
# ------------------------------------------------------------------------------
# xm1 sits in the centre of the four xm2 units and the two output units sit at equal
# distance on either side, so both ratios share xm1's centroid. Gates are joined by a met1
# bus across the middle of the row; sources go down, drains up.
def unit(d, x):
    mos = Mos(d, "nlv", x, 0.0, UNIT_W, UNIT_L, "cc", vertical=True)
    pad = mos.gate_pad(0, "hi", at=END_TERM + UNIT_L / 2)
    return mos, pad


def draw_row(d):
    pads = {}
    for k, name in enumerate(ROW):
        mos, pad = unit(d, k * UNIT_PITCH)
        source, drain = mos.boxes
        (sx, sy), (dx, dy) = centre(source), centre(drain)
        if name == "dummy":
            # gate, drain and source on VSS
            d.hwire("met1", dx, pad[0], dy, 0.29)
            d.vwire("met1", pad[0], dy, VSS_Y, 0.29)
            strip_to(d, source, VSS_Y, width=W_LINE)
            continue
        pads[name] = pad
        if name.startswith("xm2"):
            hop(d, sx, sy, RTOP_Y)
            hop(d, dx, dy, PBIAS_Y)
        else:
            strip_to(d, source, VSS_Y, width=W_LINE)
            hop(d, dx, dy, IB_Y if name.startswith("xo") else NBIAS_Y)
        if name == "xm1":
            d.vwire("met1", pad[0], pad[1], dy, 0.29)
            d.hwire("met1", dx, pad[0], dy, 0.29)
    d.hwire("met1", pads["xo1"][0], pads["xo2"][0], pads["xo1"][1], 0.29)

    # xsense: an xm1 unit beside the row, drain on KICK
    mos, pad = unit(d, SENSE_X)
    source, drain = mos.boxes
    strip_to(d, source, VSS_Y, width=W_LINE)
    d.via1(*pad)
    d.vwire("met2", pad[0], pad[1], NBIAS_Y, W_LINE)
    d.via1(pad[0], NBIAS_Y)
    via_stack(d, *centre(drain), 1, 3)


# ------------------------------------------------------------------------------
# PMOS mirror: xm3 and xm4 as A B B A on one diffusion, a dummy at each end
# ------------------------------------------------------------------------------
# Terminals: xm3 drain, VDD, xm4 drain, VDD, xm3 drain. The four gates are joined by a
# poly bar under the diffusion, contacted under xm4's drain, which makes xm4 the diode.
def draw_mirror(d, mid_x):
    length = 2 * END_TERM + 3 * MID_TERM + 4 * MIRROR_L
    x0 = mid_x - length / 2
    mos = Mos(d, "plv", x0, MIRROR_Y, MIRROR_W, MIRROR_L, "ccccc", poly_lo=0.6)
    d.box("poly", x0 + mos.gates[0][0], MIRROR_Y - 0.6, x0 + mos.gates[3][1], MIRROR_Y - 0.3)
    bar = (mid_x, MIRROR_Y - 0.45)
    d.poly_contact(*bar)
    d.mcon(*bar)
    drains = [centre(mos.boxes[k]) for k in (0, 2, 4)]
    for k in (1, 3):
        strip_to(d, mos.boxes[k], VDD_Y)
    hop(d, drains[0][0], drains[0][1], NBIAS_Y)
    hop(d, drains[2][0], drains[2][1], NBIAS_Y)
    hop(d, drains[1][0], drains[1][1], PBIAS_Y)

    dummy_length = 2 * END_TERM + MIRROR_L
    for x in (x0 - 0.3 - dummy_length, x0 + length + 0.3):
        dummy = Mos(d, "plv", x, MIRROR_Y, MIRROR_W, MIRROR_L, "cc")
        pad = dummy.gate_pad(0, "hi", PC_PDIFF, at=END_TERM + MIRROR_L / 2)
        d.vwire("met1", pad[0], pad[1], VDD_Y, 0.29)
        for box in dummy.boxes:
            strip_to(d, box, VDD_Y)
    return x0 - 0.3 - dummy_length


# ------------------------------------------------------------------------------
# Power-down and start-up switches
# ------------------------------------------------------------------------------
def draw_pmos_switches(d):
    """xoffp (PBIAS) and xreset (KICK) share their VDD source; ENI on both gates."""
    mos = Mos(d, "plv", OFFP_X, OFFP_Y, SWITCH_W, SWITCH_L, "ccc")
    eni = mos.gate_pad(0, "hi", PC_PDIFF)
    other = mos.gate_pad(1, "hi", PC_PDIFF, metal=False)
    d.box("poly", eni[0] - 0.165, eni[1] - 0.165, other[0] + 0.165, other[1] + 0.165)
    strip_to(d, mos.boxes[1], VDD_Y)
    pbias, kick = centre(mos.boxes[0]), centre(mos.boxes[2])
    hop(d, pbias[0], pbias[1], PBIAS_Y)
    via_stack(d, *kick, 1, 3)
    # ENI leaves above the pad, clear of the VDD strip between the gates
    up = (eni[0] - 0.1, eni[1] + 0.6)
    d.vwire("met1", up[0], eni[1], up[1], 0.29)
    via_stack(d, *up, 1, 3)
    return up, kick


def draw_nmos_switches(d):
    """xkick, xken and xoffn on one diffusion: PBIAS, KSRC, VSS, NBIAS."""
    kick = Mos(d, "nlv", KICK_X, KICK_Y, SWITCH_W, KICK_L, "cc")
    # xken and xoffn share the contact on KSRC with xkick
    switches = Mos(d, "nlv", KICK_X + kick.length - 2 * (END_TERM - 0.16), KICK_Y,
                   SWITCH_W, SWITCH_L, "ccc")
    kick_pad = kick.gate_pad(0, "hi", at=END_TERM + KICK_L / 2)
    via_stack(d, *kick_pad, 1, 3)
    eni = switches.gate_pad(0, "lo")
    enbi = switches.gate_pad(1, "hi")

    pbias = centre(kick.boxes[0])
    hop(d, pbias[0], pbias[1], PBIAS_Y)
    strip_to(d, switches.boxes[1], VSS_Y)
    nbias = centre(switches.boxes[2])
    hop(d, nbias[0], nbias[1], NBIAS_Y, width=0.23)

    # ENI from met3, down beside the VSS contact
    join = (eni[0] - 0.175, ENI_Y)
    via_stack(d, join[0], join[1], 1, 3)
    d.vwire("met1", join[0], join[1], eni[1], 0.29)
    return kick_pad, join, enbi, nbias[0], pbias[0]


# ------------------------------------------------------------------------------
# KICK hold: xhold2 and xhold1 in series on one diffusion
# ------------------------------------------------------------------------------
# Terminals: KICK, HOLD (shared, no contact), VDD. The gates are bridged by poly above the
# HOLD diffusion and contacted once on xhold2, under the ENBI riser.
def draw_hold(d, enbi):
    mos = Mos(d, "plv", HOLD_X, HOLD_Y, SWITCH_W, HOLD_L, "csc", poly_hi=0.45)
    gap = (mos.gates[0][1], mos.gates[1][0])
    d.box("poly", HOLD_X + gap[0] - 0.2, HOLD_Y + SWITCH_W + 0.15,
          HOLD_X + gap[1] + 0.2, HOLD_Y + SWITCH_W + 0.45)
    pad = mos.gate_pad(1, "hi", PC_PDIFF, at=ENBI_RISE_X - HOLD_X)
    strip_to(d, mos.boxes[2], VDD_Y)
    kick = centre(mos.boxes[0])
    via_stack(d, *kick, 1, 3)

    # ENBI: met1 up to below the VDD rail, met2 across it
    turn = (ENBI_RISE_X, VDD_Y - 0.55)
    d.vwire("met1", ENBI_RISE_X, enbi[1], turn[1], 0.26)
    d.via1(*turn)
    d.vwire("met2", ENBI_RISE_X, turn[1], pad[1], W_LINE)
    d.via1(*pad)
    return kick


# ------------------------------------------------------------------------------
# Degeneration resistor: straight segments in series, joined on met1
# ------------------------------------------------------------------------------
def draw_resistor(d):
    """Segment 0 (bottom) starts at RTOP, the last one (top) ends on VSS."""
    count = len(RES_SEGMENTS)
    heads = []
    for k, length in enumerate(RES_SEGMENTS):
        y = RES_TOP - RES_PITCH * (count - 1 - k)
        heads.append(resistor(d, RES_X, y, RES_W, length, vertical=False))
    for k in range(count - 1):
        side = 1 if k % 2 == 0 else 0
        a, b = heads[k][side], heads[k + 1][side]
        d.box("met1", a[0], a[1], a[2], b[3])
    rtop = centre(heads[0][0])
    d.via1(*rtop)
    d.vwire("met2", rtop[0], rtop[1], RTOP_Y, W_LINE)
    vss = centre(heads[-1][count % 2])
    d.vwire("met1", vss[0], vss[1], VSS_Y, W_LINE)
    return rtop[0]


# ------------------------------------------------------------------------------
# Start-up capacitor: MIM, top plate KICK, bottom plate VDD
# ------------------------------------------------------------------------------
def draw_cap(d, kick_x, kick_y):
    x, y, side = CAP
    d.box("capm", x, y, x + side, y + side)
    d.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    # top plate as one met4 strip: a sheet would count as wiring over the bottom plate
    strip_x = x + side / 2
    d.vwire("met4", strip_x, kick_y, y + side - 0.7, 0.6)
    for j in range(int((side - 2.0) / 2.0) + 1):
        d.square("via3", strip_x, y + 1.0 + 2.0 * j, VIA3)
    d.hwire("met3", kick_x, strip_x, kick_y, W_LINE)
    d.via3(strip_x, kick_y)
    # bottom plate up to the VDD rail
    d.vwire("met3", strip_x, y + side, VDD_Y, W_RAIL)
    via_stack(d, strip_x, VDD_Y, 1, 3)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    d = Drawing("bias")
    draw_row(d)
    mid_x = ROW.index("xm1") * UNIT_PITCH + UNIT_W / 2
    draw_mirror(d, mid_x)
    eni, reset_kick = draw_pmos_switches(d)
    kick_pad, eni_join, enbi, nbias_x, pbias_x = draw_nmos_switches(d)
    hold_kick = draw_hold(d, enbi)
    rtop_x = draw_resistor(d)
    draw_cap(d, kick_pad[0], kick_pad[1])

    # tracks between the row and the mirror
    d.hwire("met2", LEFT, (len(ROW) - 2) * UNIT_PITCH + UNIT_W / 2, IB_Y, W_LINE)
    d.hwire("met2", mid_x - 5.0, nbias_x, NBIAS_Y, W_LINE)
    d.hwire("met2", UNIT_PITCH * 2 + UNIT_W / 2, pbias_x, PBIAS_Y, W_LINE)
    d.hwire("met2", rtop_x, UNIT_PITCH * 6 + UNIT_W / 2, RTOP_Y, W_LINE)

    # KICK on met3: xhold1, xreset, xsense, xkick
    d.hwire("met3", hold_kick[0], reset_kick[0], hold_kick[1], W_LINE)
    d.vwire("met3", reset_kick[0], hold_kick[1], KICK_TRACK_Y, W_LINE)
    d.hwire("met3", reset_kick[0], kick_pad[0], KICK_TRACK_Y, W_LINE)
    d.vwire("met3", kick_pad[0], kick_pad[1], KICK_TRACK_Y, W_LINE)

    # ENI on met3: PMOS gates down to xken
    d.vwire("met3", eni[0], eni[1], ENI_Y, W_LINE)
    d.hwire("met3", eni[0], eni_join[0], ENI_Y, W_LINE)

    # rails
    tap(d, "psdm", LEFT, VSS_Y - 0.205, VSS_RIGHT, VSS_Y + 0.205)
    d.hwire("met1", LEFT, VSS_RIGHT, VSS_Y, W_RAIL)
    tap(d, "nsdm", WELL[0] + 0.2, VDD_Y - 0.205, HOLD_WELL[2] - 0.2, VDD_Y + 0.205)
    d.hwire("met1", WELL[0] + 0.2, RIGHT, VDD_Y, W_RAIL)
    d.box("nwell", *WELL)
    d.box("nwell", *HOLD_WELL)

    # ports
    d.label("met1", "VSS", LEFT + 0.3, VSS_Y, pin=(LEFT, VSS_Y - 0.25, LEFT + 0.5, VSS_Y + 0.25))
    d.label("met1", "VDD", RIGHT - 0.3, VDD_Y, pin=(RIGHT - 0.5, VDD_Y - 0.25, RIGHT, VDD_Y + 0.25))
    d.label("met2", "IB", LEFT + 0.3, IB_Y, pin=(LEFT, IB_Y - 0.15, LEFT + 0.5, IB_Y + 0.15))
    d.label("met3", "ENI", eni[0], ENI_Y, pin=(eni[0] - 0.15, ENI_Y - 0.15, eni[0] + 0.15, ENI_Y + 0.15))
    d.label("met1", "ENBI", *enbi, pin=(enbi[0] - 0.145, enbi[1] - 0.145, enbi[0] + 0.145, enbi[1] + 0.145))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "bias", "Write the bias cell's layout as GDS.")
