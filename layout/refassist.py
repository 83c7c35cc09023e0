#!/usr/bin/env python3
# ==============================================================================
# refassist.py  drawn settling assist and timer, written as GDS
# ==============================================================================
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import MIM_CLEAR, MIM_ENC, MIM_STRIP, PC_DIFF, PC_PDIFF, Drawing, Mos, mim, strip_to, tap, via_stack, run  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# y = 0 is the bottom of the NMOS row. Its terminals and gates drop to the lower channel,
# the PMOS row's rise to the upper one, and met3 risers join the two. Every pin leaves the
# bottom edge on met3; SEL and PW leave at the left corner, beside the cut and the input
# pair, and no channel track runs under them.
Y_N = 0.0                   # NMOS row, diffusion bottom
Y_PTAP = 4.4                # VSS tap strip above the NMOS row
Y_NTAP = 5.6                # VDD well tap strip under the PMOS row
Y_P = 10.6                  # PMOS row, diffusion top
LOW_TRACK, HIGH_TRACK, PITCH = Y_N - 1.1, Y_P + 1.1, 0.6
X0 = 4.0                    # left end of the cut's diffusion
X_SEL, X_PW = X0 - 1.6, X0 - 0.7
Y_SEL_BAR, Y_PW_BAR = 0.95, 1.7
GAP, GROUP_GAP = 1.0, 1.6
RING = 0.41
TCAP_SIDE, FTAIL_SIDE, TLCAP_SIDE = 35.0, 22.0, 12.0
Y_TAP_ROW = 21.5            # tap timer's row, diffusion bottom, over its own channel
HV_WELL_GAP = 2.5           # thick-oxide well to any other well
SHORT_PAD = 0.35            # pad distance of the 0.5 um gates, clear of the terminals' li
W_LINE, W_STUB = 0.3, 0.2
LOGIC_PINS = ("BIAS", "DRIVE", "TIMER", "TIMER_TAP", "TICK")
M3_GAP = 0.3


# ------------------------------------------------------------------------------
# Channels: one met2 track a net, shared where spans do not meet
# ------------------------------------------------------------------------------
class Channel:
    def __init__(self, first, step):
        self.first, self.step = first, step
        self.stubs = defaultdict(list)      # net: [(x, y)] met1 from (x, y) to the track
        self.taps = defaultdict(list)       # net: [x] via2 from met3 at the track
        self.track = {}
        self.fixed = {}

    def y(self, net):
        return self.first + self.step * self.track[net]

    def span(self, net):
        xs = [x for x, _ in self.stubs[net]] + self.taps[net]
        return min(xs), max(xs)

    def assign(self):
        nets = sorted(set(self.stubs) | set(self.taps), key=lambda n: self.span(n)[0])
        ends = {}
        for net, k in self.fixed.items():
            self.track[net] = k
            ends.setdefault(k, []).append(self.span(net))
        for net in nets:
            if net in self.track:
                continue
            lo, hi = self.span(net)
            k = 0
            while any(not (hi + 1.0 < a or lo - 1.0 > b) for a, b in ends.get(k, [])) or \
                    k in self.fixed.values():
                k += 1
            self.track[net] = k
            ends.setdefault(k, []).append((lo, hi))

    def draw(self, d):
        for net in self.track:
            y = self.y(net)
            lo, hi = self.span(net)
            d.hwire("met2", lo, hi, y, W_LINE)
            for x, y0 in self.stubs[net]:
                d.vwire("met1", x, y0, y, W_STUB)
                d.via1(x, y)
            for x in self.taps[net]:
                d.via2(x, y)

    def depth(self):
        return max(self.track.values()) + 1


class Met3:
    """Met3 shapes drawn so far, so that risers and drops keep clear of each other."""

    def __init__(self):
        self.boxes = []

    def add(self, net, box):
        self.boxes.append((net, box))

    def free(self, net, box):
        x0, y0, x1, y1 = box
        for other, (a0, b0, a1, b1) in self.boxes:
            if other != net and x0 - M3_GAP < a1 and a0 < x1 + M3_GAP and y0 - M3_GAP < b1 and b0 < y1 + M3_GAP:
                return False
        return True


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def device(d, low, high, kind, x, w, l, terms, nets, gates, pads="lo", dist=None, top=None):
    """A strip at x whose terminals and gates go to the channels.

    nets and gates name each contacted terminal and each gate; None is wired by the caller,
    and a name ending in '^' (terminals) goes the other way, to the row's tap strip. The NMOS
    row sits on Y_N; a PMOS (top given) hangs from its top."""
    y = Y_N if top is None else top - w
    mos = Mos(d, kind, x, y, w, l, terms)
    channel = low if top is None else high
    contacted = [k for k, t in enumerate(terms) if t == "c"]
    for k, net in zip(contacted, nets):
        box = mos.boxes[k]
        cx = (box[0] + box[2]) / 2
        if net is None:
            continue
        if net.endswith("^"):
            strip_to(d, box, Y_PTAP + 0.2 if top is None else Y_NTAP + 0.2)
        elif top is None:
            channel.stubs[net].append((cx, box[1] + 0.1))
        else:
            channel.stubs[net].append((cx, box[3] - 0.1))
    side = pads if top is None else "hi"
    for k, net in enumerate(gates):
        if net is None:
            continue
        if top is not None:
            pad = mos.gate_pad(k, "hi", 0.235)
            channel.stubs[net].append(pad)
        elif net == "VSS^":
            pad = mos.gate_pad(k, "hi")
            d.vwire("met1", pad[0], pad[1], Y_PTAP + 0.2, W_STUB)
        else:
            pad = mos.gate_pad(k, side, dist if dist else 0.19)
            channel.stubs[net].append(pad)
    return mos


def markers(d, layers, box, margin):
    for layer in layers:
        d.box(layer, box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def draw_nmos_row(d, low, high):
    """Cut group at the left, then the mirror, bias, phase inverters and timer."""
    # cut dummy and cut on one diffusion: SEL | DRIVE (0.5) | SEL | drive_low | PW | DRIVE | fout
    dummy = device(d, low, high, "nhv", X0, 0.42, 0.5, "cc", [None, None], ["DRIVE"], dist=SHORT_PAD)
    shared = dummy.boxes[1]
    cut = device(d, low, high, "nhv", (shared[0] + shared[2]) / 2 - 0.145, 0.42, 1.0, "ccc",
                 [None, None, "fout"], ["drive_low", "DRIVE"])
    hv = [dummy.bbox(), cut.bbox()]
    markers(d, ["hvi"], (hv[0][0], hv[0][1] - 0.6, hv[1][2], hv[1][3]), 0.4)
    sel_cols = [(b[0] + b[2]) / 2 for b in dummy.boxes]
    for box in dummy.boxes:
        strip_to(d, box, Y_SEL_BAR)
    d.hwire("met1", X_SEL, sel_cols[1], Y_SEL_BAR, W_LINE)
    pw_box = cut.boxes[1]
    pw_x = (pw_box[0] + pw_box[2]) / 2
    strip_to(d, pw_box, Y_PW_BAR)
    pair_well_right = X0 + 0.145 - 2.305 + 9.66 + 0.18
    x = max(cut.bbox()[2] + GROUP_GAP, pair_well_right + 0.8)

    # mirror fx | fx | fsrc | fx | fout, and its source switch
    mirror = device(d, low, high, "nlv", x, 4.0, 8.0, "ccc", ["fx", "fsrc", "fout"], ["fx", "fx"])
    x = mirror.bbox()[2] + GAP
    switch = device(d, low, high, "nlv", x, 1.0, 0.5, "cc", ["fsrc", "VSS^"], ["BIAS"], dist=SHORT_PAD)
    x = switch.bbox()[2] + GROUP_GAP

    # follower bias: switch and two natives
    group = []
    group.append(device(d, low, high, "nhv", x, 0.42, 1.0, "cc", ["fbias", "fnat0"], ["BIAS"]))
    x = group[-1].bbox()[2] + GAP
    natives = [device(d, low, high, "nat", x, 0.42, 0.9, "csc", ["fnat0", "VSS^"], ["VSS^", "VSS^"])]
    group.append(natives[-1])
    x = natives[-1].bbox()[2] + GROUP_GAP

    # phase inverters: drive_low | DRIVE | VSS | TIMER | timer_low
    phase = device(d, low, high, "nlv", x, 0.42, 1.0, "ccc", ["drive_low", "VSS^", "timer_low"], ["DRIVE", "TIMER"])
    x = phase.bbox()[2] + GAP
    tap_run = device(d, low, high, "nlv", x, 0.42, 1.0, "cc", ["VSS^", "tap_run_low"], ["TIMER_TAP"])
    x = tap_run.bbox()[2] + GROUP_GAP

    # timer: switch and the sixteen natives
    group.append(device(d, low, high, "nhv", x, 0.42, 1.0, "cc", ["tmir", "trep0"], ["TIMER"]))
    x = group[-1].bbox()[2] + GAP
    natives.append(device(d, low, high, "nat", x, 0.42, 0.9, "c" + "s" * 15 + "c", ["trep0", "VSS^"],
                          ["VSS^"] * 16))
    group.append(natives[-1])
    x = natives[-1].bbox()[2] + GROUP_GAP
    for mos in group[:2], group[2:]:
        boxes = [m.bbox() for m in mos]
        markers(d, ["hvi"], (boxes[0][0], boxes[0][1] - 0.6, boxes[-1][2], boxes[-1][3] + 0.6), 0.4)
    for mos in natives:
        box = mos.bbox()
        markers(d, ["lvtn", "lvid"], (box[0], box[1] - 0.1, box[2], box[3] + 0.6), 0.3)

    # timer reset and tick inverters: tick_low | tcap | VSS | tick_low | TICK
    reset = device(d, low, high, "nlv", x, 0.42, 0.5, "cc", ["tcap", "VSS^"], ["timer_low"], dist=SHORT_PAD)
    x = reset.bbox()[2] + GAP
    tick = device(d, low, high, "nlv", x, 0.42, 1.0, "ccc", ["tick_low", "VSS^", "TICK"], ["tcap", "tick_low"])
    return {"sel": sel_cols, "pw": pw_x, "end": tick.bbox()[2], "start": mirror.bbox()[0],
            "phase": phase, "tap_run": tap_run, "tick": tick}


def draw_pmos_row(d, low, high, row):
    """Input pair in its own well over the cut, then the VDD well's devices."""
    # input pair fx | SEL | ftail and ftail | fout | fout on two strips; its SEL gate on the
    # left SEL column
    pair_x = row["sel"][0] - 0.305 - 2.0
    first = device(d, low, high, "plv", pair_x, 8.0, 4.0, "cc", ["fx", "ftail"], [None], top=Y_P)
    pad = first.gate_pad(0, "lo", 0.235)
    d.vwire("met1", pad[0], pad[1], Y_SEL_BAR, W_STUB)
    second = device(d, low, high, "plv", first.bbox()[2] + 0.27, 8.0, 4.0, "cc", ["ftail", "fout"], ["fout"], top=Y_P)
    px0, py0 = first.bbox()[0], first.bbox()[1]
    px1, py1 = second.bbox()[2], first.bbox()[3]
    well_tap = tap(d, "nsdm", px0 - 0.27 - 0.41, py0, px0 - 0.27, py1)
    high.stubs["ftail"].append(((well_tap[0] + well_tap[2]) / 2, well_tap[3] - 0.1))
    d.box("nwell", px0 - 0.68 - 0.18, py0 - 0.18, px1 + 0.18, py1 + 0.18)
    x = px1 + 0.18 + 1.4 + 0.2

    # VDD well: bias pair, phase inverters, mirror, mirror outputs, tick inverters
    start = x
    bias = device(d, low, high, "plv", x, 1.0, 4.0, "ccc", ["ftail", "VDD^", "fbias"], ["fbias", "fbias"], top=Y_P)
    x = max(bias.bbox()[2] + GAP, row["phase"].bbox()[0])
    device(d, low, high, "plv", x, 0.42, 1.0, "ccc", ["drive_low", "VDD^", "timer_low"], ["DRIVE", "TIMER"], top=Y_P)
    x = max(x + 3.1 + GAP, row["tap_run"].bbox()[0])
    tap_run = device(d, low, high, "plv", x, 0.42, 1.0, "cc", ["VDD^", "tap_run_low"], ["TIMER_TAP"], top=Y_P)
    x = tap_run.bbox()[2] + GAP
    mirror = device(d, low, high, "plv", x, 4.2, 2.0, "ccccc", ["VDD^", "tmir", "VDD^", "tmir", "VDD^"],
                    ["tmir"] * 4, top=Y_P)
    x = mirror.bbox()[2] + GAP
    outputs = device(d, low, high, "plv", x, 0.42, 2.0, "csssc", ["VDD^", "tcap"], ["tmir"] * 4, top=Y_P)
    x = max(outputs.bbox()[2] + GAP, row["tick"].bbox()[0])
    tick = device(d, low, high, "plv", x, 0.42, 1.0, "ccc", ["tick_low", "VDD^", "TICK"], ["tcap", "tick_low"], top=Y_P)
    end = max(tick.bbox()[2], row["end"]) + 1.0
    box = tap(d, "nsdm", start, Y_NTAP, end, Y_NTAP + 0.41)
    d.box("met1", start, Y_NTAP, end, Y_NTAP + 0.41)
    d.box("nwell", start - 0.18, Y_NTAP - 0.18, end + 0.18, Y_P + 0.18)
    return {"pair": first, "end": end, "vdd_y": (box[1] + box[3]) / 2, "well_left": px0 - 0.86}


def draw_tap_timer(d, channel, x, ring_top):
    """Thick switches and the leakage unit on the row's bottom; the tap timer's inverters, reset
    and ladder copy at its top, where tlcap is joined on met2 above the devices alone."""
    y = Y_TAP_ROW

    def down(mos, k, net):
        box = mos.boxes[k]
        channel.stubs[net].append(((box[0] + box[2]) / 2, box[1] + 0.1))

    def well_tap(x0, y0, y1, net):
        metal = tap(d, "nsdm", x0, y0, x0 + 0.41, y1)
        if net:
            channel.stubs[net].append(((metal[0] + metal[2]) / 2, metal[1] + 0.1))
        return (x0, y0, x0 + 0.41, y1), metal

    # thick switches tlad | tap_run_low | VDD | timer_low | tktop, in their own well on VDD
    box, _ = well_tap(x + 0.4, y, y + 0.42, "VDD")
    switches = Mos(d, "phv", box[2] + 0.37, y, 0.42, 1.0, "ccc")
    down(switches, 0, "tlad")
    down(switches, 1, "VDD")
    for k, net in enumerate(("tap_run_low", "timer_low")):
        channel.stubs[net].append(switches.gate_pad(k, "lo", PC_PDIFF))
    sx0, sy0, sx1, sy1 = switches.bbox()
    well = (x, y - 0.4, sx1 + 0.4, y + 0.42 + 0.4)
    d.box("nwell", *well)
    markers(d, ["hvi"], well, 0.4)
    x = well[2] + HV_WELL_GAP

    # leakage unit tktop | tktop | tcap in its own well, joined to the switch on met1 above
    leak = Mos(d, "plv", x + 0.18, y, 0.42, 0.15, "cc")
    down(leak, 1, "tcap")
    pad = leak.gate_pad(0, "hi", 0.3)
    lx0, _, lx1, _ = leak.bbox()
    box, metal = well_tap(lx1 + 0.27, y, y + 0.42, None)
    bar = y + 0.42 + 1.0
    for column in (switches.boxes[2], leak.boxes[0], metal):
        strip_to(d, column, bar)
    d.box("met1", leak.boxes[0][0], pad[1] - 0.145, pad[0] + 0.145, bar)
    d.hwire("met1", (switches.boxes[2][0] + switches.boxes[2][2]) / 2, (metal[0] + metal[2]) / 2, bar, W_LINE)
    d.box("nwell", x, y - 0.25, box[2] + 0.18, y + 0.42 + 0.25)
    x = box[2] + 0.18 + 1.4

    # top of the row: inverters and reset, tlcap on met2 above them
    top = y + 10.0
    tlcap_y = top + 0.9
    joins = []

    # p inverter TICK_TAP | tap_low | VDD | tlcap | tap_low, in a VDD well
    box, _ = well_tap(x + 0.18, top - 0.42, top, "VDD")
    pinv = Mos(d, "plv", box[2] + 0.27, top - 0.42, 0.42, 1.0, "ccc")
    for k, net in enumerate(("TICK_TAP", "VDD", "tap_low")):
        down(pinv, k, net)
    channel.stubs["tap_low"].append(pinv.gate_pad(0, "lo", PC_PDIFF))
    joins.append(pinv.gate_pad(1, "hi", PC_PDIFF))
    px1 = pinv.bbox()[2]
    d.box("nwell", x, top - 0.42 - 0.25, px1 + 0.18, top + 0.25)
    x = px1 + 0.18 + 0.6

    # n inverter TICK_TAP | tap_low | VSS | tlcap | tap_low and the reset tlcap | tap_run_low | VSS
    vss_tap = tap(d, "psdm", x, top - 0.42, x + 0.41, top)
    ninv = Mos(d, "nlv", x + 0.41 + 0.4, top - 0.42, 0.42, 1.0, "ccc")
    down(ninv, 0, "TICK_TAP")
    down(ninv, 2, "tap_low")
    channel.stubs["tap_low"].append(ninv.gate_pad(0, "lo", PC_DIFF))
    joins.append(ninv.gate_pad(1, "hi", PC_DIFF))
    reset = Mos(d, "nlv", ninv.bbox()[2] + GAP, top - 0.42, 0.42, 0.5, "cc")
    channel.stubs["tap_run_low"].append(reset.gate_pad(0, "lo", SHORT_PAD))
    strip_to(d, reset.boxes[0], tlcap_y)
    joins.append(((reset.boxes[0][0] + reset.boxes[0][2]) / 2, tlcap_y))
    for column in (vss_tap, ninv.boxes[1], reset.boxes[1]):
        cx = (column[0] + column[2]) / 2
        d.vwire("met1", cx, column[1] + 0.1, ring_top, W_LINE)
    x = reset.bbox()[2] + 1.0

    # ladder copy: ten 10/0.15 fingers, gates on a poly bar below the strip
    box, _ = well_tap(x + 0.18, top - 10.0, top, "tlad")
    ladder = Mos(d, "plv", box[2] + 0.27, top - 10.0, 10.0, 0.15, "c" * 11, poly_lo=0.67)
    g0, g1 = ladder.gates[0][0], ladder.gates[-1][1]
    ladder.rect("poly", g0, -0.67, g1, -0.34)
    for k in range(11):
        if k % 2 == 0:
            down(ladder, k, "tlad")
        else:
            cx, _ = ladder.term_xy(k)
            d.poly_contact(cx, top - 10.0 - 0.505)
            d.mcon(cx, top - 10.0 - 0.505)
            channel.stubs["tlad"].append((cx, top - 10.0 - 0.505))
            strip_to(d, ladder.boxes[k], tlcap_y)
            joins.append((cx, tlcap_y))
    lx1 = ladder.bbox()[2]
    d.box("nwell", x, top - 10.0 - 0.18, lx1 + 0.18, top + 0.18)

    # tlcap: met1 up from each pad, one met2 line to the MIM's island
    for jx, jy in joins:
        d.vwire("met1", jx, jy, tlcap_y, W_STUB)
        d.via1(jx, tlcap_y)
    island = lx1 + 0.18 + 0.8
    d.hwire("met2", joins[0][0], island, tlcap_y, W_LINE)
    via_stack(d, island, tlcap_y, 2, 4)
    return {"island": island, "tlcap_y": tlcap_y, "end": island + 0.25}


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    d = Drawing("refassist")
    low = Channel(LOW_TRACK, -PITCH)
    high = Channel(HIGH_TRACK, PITCH)
    met3 = Met3()
    row = draw_nmos_row(d, low, high)
    prow = draw_pmos_row(d, low, high, row)
    right = prow["end"]

    # VSS tap strip over the NMOS row, down to the ring at its right end
    tap(d, "psdm", row["start"], Y_PTAP, right + 1.0, Y_PTAP + 0.41)
    d.box("met1", row["start"], Y_PTAP, right + 1.0, Y_PTAP + 0.41)

    # capacitors: tail beside the channel's top, timing capacitor on the right
    high.fixed["ftail"] = 6
    ftail_bottom = HIGH_TRACK + 6 * PITCH + MIM_CLEAR + 0.3
    ftail_x = X_SEL - 0.2
    top_y = ftail_bottom + FTAIL_SIDE + MIM_ENC + 0.5

    # tap timer over the upper channel, between the two capacitors, its MIM at the top
    taps = Channel(Y_TAP_ROW - 1.1, -PITCH)
    block = draw_tap_timer(d, taps, ftail_x + FTAIL_SIDE + MIM_ENC + 1.0, top_y + RING / 2)
    tlcap_x = block["island"] + 0.25 + MIM_CLEAR + 0.05
    tlcap_y = top_y - MIM_ENC - 0.5 - TLCAP_SIDE
    strips = mim(d, tlcap_x, tlcap_y, TLCAP_SIDE, TLCAP_SIDE)
    d.hwire("met4", block["island"], strips[-1], block["tlcap_y"], MIM_STRIP)
    plate = (tlcap_x - MIM_ENC, tlcap_y - MIM_ENC, tlcap_x + TLCAP_SIDE + MIM_ENC, top_y + RING)
    d.box("met3", *plate)
    for k in range(3):
        via_stack(d, plate[0] + 2.0 + k * 4.0, top_y + RING / 2, 1, 3)
    met3.add("VSS", plate)
    met3.add("tlcap", (block["island"] - 0.25, block["tlcap_y"] - 0.25, block["island"] + 0.25, block["tlcap_y"] + 0.25))
    tcap_x = max(right + 5.0, plate[2] + 0.3 + 0.5 + 0.4 + MIM_CLEAR + MIM_ENC)
    ftail_strips = mim(d, ftail_x, ftail_bottom, FTAIL_SIDE, FTAIL_SIDE)
    island_y = HIGH_TRACK + 6 * PITCH
    for sx in ftail_strips:
        d.box("met4", sx - MIM_STRIP / 2, island_y, sx + MIM_STRIP / 2, ftail_bottom + 1.0)
    d.hwire("met4", ftail_strips[0], ftail_strips[-1], island_y, MIM_STRIP)
    island_x = ftail_strips[1]
    via_stack(d, island_x, island_y, 3, 4)
    high.taps["ftail"].append(island_x)
    met3.add("ftail", (island_x - 0.25, island_y - 0.25, island_x + 0.25, island_y + 0.25))
    met3.add("VSS", (ftail_x - MIM_ENC, ftail_bottom - MIM_ENC, ftail_x + FTAIL_SIDE + MIM_ENC, 1e3))

    # the timing capacitor's top plate joins the tcap track through a met4 bar
    tcap_island = tcap_x - MIM_ENC - MIM_CLEAR - 0.4
    high.taps["tcap"].append(tcap_island)
    met3.add("VSS", (tcap_x - MIM_ENC, -1e3, 1e3, 1e3))
    met3.add("tcap", (tcap_island - 0.25, HIGH_TRACK - 0.25, tcap_island + 0.25, HIGH_TRACK + 6 * PITCH + 0.25))

    # SEL and PW: met3 straight down from the left corner
    via_stack(d, X_SEL, Y_SEL_BAR, 1, 3)
    via_stack(d, row["pw"], Y_PW_BAR, 1, 3)
    d.hwire("met3", X_PW, row["pw"], Y_PW_BAR, W_LINE)
    met3.add("PW", (X_PW - 0.25, -1e3, row["pw"] + 0.25, Y_PW_BAR + 0.25))
    met3.add("SEL", (X_SEL - 0.25, -1e3, X_SEL + 0.25, Y_SEL_BAR + 0.25))

    # risers between the channels and drops to the pins, placed before the tracks with the
    # channels' whole depth as their extent
    pins = {"SEL": X_SEL, "PW": X_PW}
    riser_span = (LOW_TRACK - 10 * PITCH, HIGH_TRACK + 6 * PITCH)
    drop_span = (LOW_TRACK - 10 * PITCH, LOW_TRACK)

    def pick(net, xs, span, cost):
        for x in sorted(xs, key=cost):
            if met3.free(net, (x - 0.25, span[0] - 0.25, x + 0.25, span[1] + 0.25)):
                met3.add(net, (x - 0.25, span[0] - 0.25, x + 0.25, span[1] + 0.25))
                return x
        raise SystemExit(f"refassist.py: no room for a met3 riser of {net}")

    def outside(x, span):
        return max(0.0, span[0] - x, x - span[1])

    risers = {}
    for net in sorted(set(low.stubs) & set(high.stubs), key=lambda n: low.span(n)[0]):
        a, b = low.span(net), high.span(net)
        lo, hi = min(a[0], b[0]) - 3.0, max(a[1], b[1]) + 3.0
        xs = [lo + 0.1 * k for k in range(int((hi - lo) / 0.1) + 1)]
        x = pick(net, xs, riser_span, lambda v: outside(v, a) + outside(v, b))
        risers[net] = x
        low.taps[net].append(x)
        high.taps[net].append(x)
    tap_span = (HIGH_TRACK, Y_TAP_ROW - 1.1)
    tap_risers = {}
    for net in sorted(set(high.stubs) & set(taps.stubs), key=lambda n: high.span(n)[0]):
        a, b = high.span(net), taps.span(net)
        lo, hi = min(a[0], b[0]), max(a[1], b[1])
        xs = [lo + 0.1 * k for k in range(int((hi - lo) / 0.1) + 1)]
        first = risers.get(net)
        x = pick(net, ([first] if first else []) + xs, tap_span,
                 lambda v: -1.0 if v == first else outside(v, a) + outside(v, b))
        tap_risers[net] = x
        high.taps[net].append(x)
        taps.taps[net].append(x)
    for net in LOGIC_PINS:
        lo, hi = low.span(net)
        xs = [lo + 0.1 * k for k in range(int((hi - lo) / 0.1) + 1)]
        x = pick(net, xs, drop_span, lambda v: -v)
        low.taps[net].append(x)
        pins[net] = x
    long_span = (drop_span[0], Y_TAP_ROW - 1.1)
    vdd_x = pick("VDD", [right - 0.3 - 0.1 * k for k in range(20)], long_span, lambda v: -v)
    pins["VDD"] = vdd_x
    taps.taps["VDD"].append(vdd_x)
    tick = pins["TICK"]
    x = pick("TICK_TAP", [tick + 0.1 * k for k in range(-100, 100)], long_span, lambda v: abs(v - tick + 0.8))
    pins["TICK_TAP"] = x
    taps.taps["TICK_TAP"].append(x)

    # tracks
    low.assign()
    high.assign()
    taps.assign()
    if taps.y(max(taps.track, key=taps.track.get)) < HIGH_TRACK + 7 * PITCH:
        raise SystemExit("refassist.py: the tap timer's channel runs into the upper channel")
    if max(k for net, k in high.track.items() if net != "ftail") >= high.fixed["ftail"]:
        raise SystemExit("refassist.py: the upper channel runs into the tail capacitor")
    bottom = LOW_TRACK - PITCH * low.depth() - 0.2
    ring_y0 = bottom - RING
    edge = ring_y0 - 0.13
    for net, x in risers.items():
        d.vwire("met3", x, low.y(net), high.y(net), W_LINE)
    for net, x in tap_risers.items():
        d.vwire("met3", x, high.y(net), taps.y(net), W_LINE)
    for net in LOGIC_PINS:
        d.box("met3", pins[net] - 0.15, edge, pins[net] + 0.15, low.y(net))
    d.box("met3", pins["TICK_TAP"] - 0.15, edge, pins["TICK_TAP"] + 0.15, taps.y("TICK_TAP"))
    low.draw(d)
    high.draw(d)
    taps.draw(d)

    # VDD: from the well tap down to the bottom edge, right of every track
    via_stack(d, vdd_x, prow["vdd_y"], 1, 3)
    d.box("met3", vdd_x - 0.15, edge, vdd_x + 0.15, taps.y("VDD"))

    # SEL and PW drops
    d.box("met3", X_SEL - 0.15, edge, X_SEL + 0.15, Y_SEL_BAR)
    d.box("met3", X_PW - 0.15, edge, X_PW + 0.15, Y_PW_BAR)

    # timing capacitor and its bar
    if ring_y0 + RING + 0.6 + TCAP_SIDE + MIM_ENC + 0.5 > top_y:
        raise SystemExit("refassist.py: the timing capacitor is taller than the tail capacitor's column")
    tcap_y = top_y - MIM_ENC - 0.5 - TCAP_SIDE
    strips = mim(d, tcap_x, tcap_y, TCAP_SIDE, TCAP_SIDE)
    y = high.y("tcap")
    d.hwire("met4", tcap_island, strips[-1], y, MIM_STRIP)
    via_stack(d, tcap_island, y, 3, 4)

    # guard ring on VSS, the plates' met3 over it
    x0 = min(ftail_x - MIM_ENC - 0.5, prow["well_left"] - 0.6) - RING
    x1 = tcap_x + TCAP_SIDE + MIM_ENC + 0.5 + RING
    y0, y1 = ring_y0, top_y + RING
    for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                (x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)):
        tap(d, "psdm", *box)
        d.box("met1", *box)
    d.vwire("met1", right + 0.7, Y_PTAP + 0.2, y0 + 0.2, W_LINE)
    d.box("met3", tcap_x - MIM_ENC, tcap_y - MIM_ENC, x1, top_y + RING)
    d.box("met3", x0, ftail_bottom - MIM_ENC, ftail_x + FTAIL_SIDE + MIM_ENC, top_y + RING)
    for k in range(int((TCAP_SIDE - 1.0) / 5.5) + 1):
        yy = tcap_y + 2.0 + k * 5.5
        via_stack(d, x1 - RING / 2, yy, 1, 3)
    for k in range(5):
        via_stack(d, x0 + 2.0 + k * 4.0, y1 - RING / 2, 1, 3)
    via_stack(d, x0 + RING / 2, ftail_bottom + 2.0, 1, 3)

    # ports
    for name, x in pins.items():
        d.label("met3", name, x, edge + 0.25, pin=(x - 0.15, edge, x + 0.15, edge + 0.5))
    d.label("met1", "VSS", x0 + RING / 2, y0 + 10.0, pin=(x0, y0 + 9.5, x0 + RING, y0 + 10.5))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "refassist", "Write the settling assist's layout as GDS.")
