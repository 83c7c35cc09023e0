#!/usr/bin/env python3
# ==============================================================================
# ea.py  drawn error amplifier (folded cascode), written as GDS
# ==============================================================================
"""Draws cells/ea.spice into build/gds/ea.gds.

Every size comes from the schematic, which check_sizes() holds to the floorplan. The
floorplan, bottom to top on the left: the lower n-well (bias mirror in two rows, input pair),
the NMOS (bias diode, folding sinks in common centroid, cascodes, holds), the upper n-well
(load mirror in common centroid). The tail's delay resistor runs up the channel between the
devices and the capacitor column on the right (Cb, Cc, Cd); the tail's capacitor lies over
the bias mirror.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import (HIPO_HEAD, LICON, MIM_CLEAR, MIM_ENC, PC_DIFF, PC_PDIFF, Drawing, Mos,  # noqa: E402
                 centre, mim, resistor, strip_to, tap, via_stack, run)

SCHEMATIC = ROOT / "cells" / "ea.spice"


# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------
def read_sizes(path=SCHEMATIC):
    """{instance: {"model", "nodes", "w", "l", "nf"}} of the subcircuit ea."""
    devices, inside = {}, False
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "ea"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", line))
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = {
            "model": plain[-1], "nodes": plain[:-1],
            "w": float(values.get("w", 0)), "l": float(values.get("l", 0)), "nf": int(values.get("nf", 1))}
    return devices


SIZES = read_sizes()


def finger(name):
    """(finger width, length, fingers) of a transistor."""
    device = SIZES[name]
    return device["w"] / device["nf"], device["l"], device["nf"]


RES_SEGMENTS = 4            # the tail's delay resistor, drawn as equal segments in series
RES_PITCH = 1.17            # body to body of side-by-side w=0.69 segments, as the kit cell
HOLDS = ("xhbn", "xhbc", "xhtl", "xhfp", "xhfn")


def check_sizes():
    """Stops where a size in cells/ea.spice no longer fits the floorplan (LVS would say so
    later, and less plainly)."""
    def same(*names):
        return len({finger(name)[:2] for name in names}) == 1

    def fingers(*names):
        return [finger(name)[2] for name in names]

    rules = [
        (same("xpt", "xpn", "xpb", "xpc") and fingers("xpt", "xpn", "xpb", "xpc") == [8, 8, 2, 2],
         "bias mirror of equal fingers, 8 + 8 + 2 + 2, in two rows of pairs"),
        (same("xinp", "xinn") and fingers("xinp") == [4], "input pair of four equal fingers a side"),
        (fingers("xdum") == [1], "kick dummy of one finger"),
        (same("xnsp", "xnsn", "xnb") and fingers("xnsp") == [2], "sinks and their bias diode, two equal fingers each"),
        (same("xncp", "xncn") and fingers("xncp") == [2], "cascodes of two fingers"),
        (same("xplm", "xplo") and fingers("xplm") == [4], "load mirror of four equal fingers a side"),
        (fingers("xnc") == [1], "cascode bias diode of one finger"),
        (same(*HOLDS) and fingers(*HOLDS) == [1] * 5, "NMOS holds alike, one finger each"),
        (fingers("xhib", "xhmr") == [1, 1], "PMOS holds of one finger"),
        (SIZES["xrt"]["w"] == 0.69, "xrt at Magic's xhrpoly width 0.69"),
        (all(SIZES[cap]["w"] == SIZES[cap]["l"] for cap in ("xct", "xcc", "xcb", "xcd")), "square MIMs"),
        (SIZES["xct"]["w"] <= 20.0, "the tail's capacitor over the bias rows"),
    ]
    failed = [what for ok, what in rules if not ok]
    if failed:
        raise SystemExit("ea.py: the floorplan does not fit: " + ", ".join(failed))


# ------------------------------------------------------------------------------
# Rows of fingers
# ------------------------------------------------------------------------------
PAD_STEP = 0.6              # from one row of gate pads to the next, away from the diffusion
W_BUS = 0.37                # met2 buses over the rows
W_PAD_LINE = 0.29           # met1 lines through the gate pads


class Row:
    """A strip of fingers, every terminal contacted: nets of its terminals and of its gates."""

    def __init__(self, d, kind, x, y, w, l, nets, gates):
        assert len(nets) == len(gates) + 1, (nets, gates)
        self.d, self.kind, self.w, self.l = d, kind, w, l
        self.nets, self.gate_nets = list(nets), list(gates)
        self.mos = Mos(d, kind, x, y, w, l, "c" * len(nets))
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + self.mos.length, y + w

    def tx(self, k):
        box = self.mos.boxes[k]
        return (box[0] + box[2]) / 2

    def gx(self, k):
        g0, g1 = self.mos.gates[k]
        return self.x0 + (g0 + g1) / 2

    def terms(self, net):
        return [k for k, name in enumerate(self.nets) if name == net]

    def gates(self, net):
        return [k for k, name in enumerate(self.gate_nets) if name == net]

    def pad_y(self, side, level=0):
        dist = (PC_PDIFF if self.kind[0] == "p" else PC_DIFF) + level * PAD_STEP
        return self.y1 + dist + LICON / 2 if side == "hi" else self.y0 - dist - LICON / 2

    def pads(self, net, side, level=0, reach=()):
        """Gate pads of net on one side, joined by a met1 line that also reaches the x in reach."""
        dist = (PC_PDIFF if self.kind[0] == "p" else PC_DIFF) + level * PAD_STEP
        xs = [self.mos.gate_pad(k, side, dist)[0] for k in self.gates(net)]
        y = self.pad_y(side, level)
        xs += list(reach)
        if len(xs) > 1:
            self.d.hwire("met1", min(xs), max(xs), y, W_PAD_LINE)
        return y

    def bus(self, net, y, reach=(), width=W_BUS):
        """met2 line at y over the strips of net, a via1 on each, reaching the x in reach."""
        xs = [self.tx(k) for k in self.terms(net)]
        for x in xs:
            self.d.via1(x, y)
        xs += list(reach)
        self.d.hwire("met2", min(xs), max(xs), y, width)

    def extend(self, net, y):
        """The met1 strips of net run on to y."""
        for k in self.terms(net):
            strip_to(self.d, self.mos.boxes[k], y)

    def dummies(self, net, side):
        """Gates on net (dummies between two terminals of net): pads on one side, each joined
        to the strips beside it, which run on past it."""
        dist = (PC_PDIFF if self.kind[0] == "p" else PC_DIFF)
        y = self.pad_y(side)
        for k in self.gates(net):
            self.mos.gate_pad(k, side, dist)
            self.d.hwire("met1", self.tx(k), self.tx(k + 1), y, W_PAD_LINE)
            for t in (k, k + 1):
                strip_to(self.d, self.mos.boxes[t], y)


def lone_dummy(d, kind, x, y, w, l, side, rail_y):
    """A dummy on its own diffusion, gate and both ends on the rail at rail_y."""
    row = Row(d, kind, x, y, w, l, ["rail", "rail"], ["rail"])
    row.dummies("rail", side)
    row.extend("rail", rail_y)
    return row


def rail(d, x0, x1, y, width=0.37):
    """met1 over a tap strip, the whole length."""
    d.hwire("met1", x0, x1, y, width)


def row_length(gates, l, ends=2):
    from kit import END_TERM, MID_TERM
    return 2 * END_TERM + (gates - 1) * MID_TERM + gates * l


# ------------------------------------------------------------------------------
# Lower n-well: bias mirror (two rows) and input pair
# ------------------------------------------------------------------------------
V = "VDD"
# bias rows, fingers in pairs about their drain: tail T, sink bias N, diode B, cascode bias C
# row 1: dummy T N B N T dummy; row 2: dummy N T C T N dummy (T and N share one centroid)
BIAS_DRAINS = {"T": "TAIL", "N": "BN", "B": "IB", "C": "BC"}
BIAS_GATES = {"T": "IBT", "N": "IB", "B": "IB", "C": "IB"}
BIAS_ORDER = ("TNBNT", "NTCTN")


def bias_row(d, x, y, order):
    nets, gates = [V, V], [V]
    for pair in order:
        nets += [BIAS_DRAINS[pair], V]
        gates += [BIAS_GATES[pair]] * 2
    nets.append(V)
    gates.append(V)
    w, l, _ = finger("xpt")
    return Row(d, "plv", x, y, w, l, nets, gates)


def draw_lower_well(d):
    w, l, _ = finger("xpt")
    b1 = bias_row(d, 0.0, 0.0, BIAS_ORDER[0])
    tap_lo = b1.y1 + 1.0
    tap_hi = tap_lo + 0.41
    b2 = bias_row(d, 0.0, tap_hi + 1.0, BIAS_ORDER[1])
    out = {"b1": b1, "b2": b2}

    # row 1: gate lines below, VDD strips up to the tap; row 2 the mirror image
    out["ib1"] = b1.pads("IB", "lo", 0)
    out["ibt1"] = b1.pads("IBT", "lo", 1)
    b1.dummies(V, "hi")
    b1.extend(V, tap_lo + 0.2)
    b1.extend("IB", out["ib1"])          # xpb: drain to gate
    out["ib2"] = b2.pads("IB", "hi", 0)
    out["ibt2"] = b2.pads("IBT", "hi", 1)
    b2.dummies(V, "lo")
    b2.extend(V, tap_hi - 0.2)
    tap(d, "nsdm", b1.x0, tap_lo, b1.x1, tap_hi)
    rail(d, b1.x0, b1.x1, (tap_lo + tap_hi) / 2)

    # input pair: dummy | A A B B B B A A | dummy, A = xinp (FB, FOLDP), B = xinn (VREF, FOLDN)
    wi, li, _ = finger("xinp")
    # the pair's lowest gate line (FB) kept 1.6 um from the bias row's IBT line
    yi = out["ibt2"] + 1.6 + 0.92
    gates = ["FB", "FB", "VREF", "VREF", "VREF", "VREF", "FB", "FB"]
    nets = ["TAIL", "FOLDP", "TAIL", "FOLDN", "TAIL", "FOLDN", "TAIL", "FOLDP", "TAIL"]
    length = row_length(len(gates), li)
    dummy = row_length(1, li)
    xi = (b1.x0 + b1.x1) / 2 - length / 2
    inp = Row(d, "plv", xi, yi, wi, li, nets, gates)
    top_tap = inp.y1 + 1.6                         # room for the fold lines above the pair
    lone_dummy(d, "plv", xi - 0.27 - dummy, yi, wi, li, "hi", top_tap + 0.2)
    lone_dummy(d, "plv", inp.x1 + 0.27, yi, wi, li, "hi", top_tap + 0.2)
    # VREF on the nearer line, so that the kick dummy beside the pair sits on it
    wd, ld, _ = finger("xdum")
    xdum = Row(d, "plv", xi - 0.27 - dummy - 0.65 - row_length(1, ld), inp.y0, wd, ld, ["ENBI", "ENBI"], ["VREF"])
    xdum.mos.gate_pad(0, "lo", PC_PDIFF)
    out["enbi"] = inp.y0 + 1.2
    xdum.extend("ENBI", out["enbi"])
    d.hwire("met1", xdum.tx(0), xdum.tx(1), out["enbi"], 0.23)
    d.box("lvtn", xdum.x0 - 0.2, xdum.y0 - 0.2, xdum.x1 + 0.2, xdum.y1 + 0.2)
    out["xdum"] = xdum
    out["vref"] = inp.pads("VREF", "lo", 0, reach=[xdum.gx(0)])
    out["fb"] = inp.pads("FB", "lo", 1)
    # n-well over the dummy and the power-down switch of IB
    d.box("nwell", xdum.x0 - 0.4, xdum.y0 - 1.0, xi, xdum.y1 + 1.0)
    xhib = upright(d, "plv", -2.6, 3.0, "xhib")
    out["xhib"] = xhib
    d.box("nwell", -3.0, 2.4, 0.0, 6.0)
    tap(d, "nsdm", xi - 0.27 - dummy, top_tap, inp.x1 + 0.27 + dummy, top_tap + 0.41)
    rail(d, xi - 0.27 - dummy, inp.x1 + 0.27 + dummy, top_tap + 0.205)
    out["inp"] = inp
    out["top_tap"] = top_tap + 0.205
    out["mid_tap"] = (tap_lo + tap_hi) / 2
    # the lvt mark over the pair and its dummies
    d.box("lvtn", xi - 0.27 - dummy - 0.2, yi - 0.2, inp.x1 + 0.27 + dummy + 0.2, inp.y1 + 0.2)
    d.box("nwell", xi - 0.27 - dummy - 0.4, -0.4, inp.x1 + 0.27 + dummy + 0.4, top_tap + 0.41 + 0.4)
    d.box("nwell", b1.x0 - 0.4, -0.4, b1.x1 + 0.4, top_tap + 0.41 + 0.4)
    return out


# ------------------------------------------------------------------------------
# NMOS: bias diode, folding sinks, cascodes, cascode bias diode, holds
# ------------------------------------------------------------------------------
S = "VSS"


def draw_nmos(d, y, xc):
    """From y up, centred on xc."""
    out = {}
    ws, ls, _ = finger("xnsp")
    wb, lb, _ = finger("xnb")
    assert (wb, lb) == (ws, ls)
    # substrate tap under the bias diode
    xlen = row_length(4, lb)
    slen = row_length(2, ls)
    dummy = row_length(1, ls)
    x0 = xc - (slen / 2 + 0.27 + dummy)
    x1 = xc + (slen / 2 + 0.27 + dummy)
    tap(d, "psdm", x0, y, x1, y + 0.41)
    rail(d, x0, x1, y + 0.205)
    out["tap0"] = y + 0.205

    # xnb: dummy B B dummy, drains in the middle, gate line above
    yx = y + 0.41 + 0.8
    xnb = Row(d, "nlv", xc - xlen / 2, yx, wb, lb, [S, S, "BN", S, S], [S, "BN", "BN", S])
    xnb.dummies(S, "lo")
    xnb.extend(S, y + 0.205)
    bn_low = xnb.pads("BN", "hi", 0)
    xnb.extend("BN", bn_low)
    out["bn_low"] = bn_low

    # sinks in common centroid: row 1 [FOLDP] P [VSS] N [FOLDN], row 2 [FOLDN] N [VSS] P [FOLDP]
    ys1 = bn_low + (bn_low - xnb.y1)
    s1 = Row(d, "nlv", xc - slen / 2, ys1, ws, ls, ["FOLDP", S, "FOLDN"], ["BN", "BN"])
    s1.pads("BN", "lo", 0, reach=[xnb.gx(1)])
    tap1 = s1.y1 + 1.0
    s1.extend(S, tap1 + 0.2)
    for x in (x0, xc + slen / 2 + 0.27):
        lone_dummy(d, "nlv", x, ys1, ws, ls, "hi", tap1 + 0.2)
    tap(d, "psdm", x0, tap1, x1, tap1 + 0.41)
    rail(d, x0, x1, tap1 + 0.205)
    ys2 = tap1 + 0.41 + 1.0
    s2 = Row(d, "nlv", xc - slen / 2, ys2, ws, ls, ["FOLDN", S, "FOLDP"], ["BN", "BN"])
    s2.extend(S, tap1 + 0.2)
    for x in (x0, xc + slen / 2 + 0.27):
        lone_dummy(d, "nlv", x, ys2, ws, ls, "lo", tap1 + 0.2)
    out["bn_high"] = s2.pads("BN", "hi", 0)
    out.update(xnb=xnb, s1=s1, s2=s2, x0=x0, x1=x1, tap1=tap1 + 0.205)

    # cascodes either side of the centre, gate line below; the cascode bias diode on the left
    wc, lc, _ = finger("xncp")
    yc = out["bn_high"] + 0.6 + (out["bn_high"] - s2.y1)
    clen = row_length(2, lc)
    cp = Row(d, "nlv", xc - 1.0 - clen, yc, wc, lc, ["MIR", "FOLDP", "MIR"], ["BC", "BC"])
    cn = Row(d, "nlv", xc + 1.0, yc, wc, lc, ["GATE", "FOLDN", "GATE"], ["BC", "BC"])
    wn, ln, _ = finger("xnc")
    xnc = Row(d, "nlv", cp.x0 - 1.0 - row_length(1, ln), yc, wn, ln, [S, "BC"], ["BC"])
    bc = cp.pads("BC", "lo", 0, reach=[cn.gx(1)])
    cn.pads("BC", "lo", 0)
    xnc.pads("BC", "lo", 0, reach=[cp.gx(0)])
    xnc.extend("BC", bc)
    tap2 = yc + wc + 1.0
    xnc.extend(S, tap2 + 0.2)
    tap(d, "psdm", x0, tap2, x1, tap2 + 0.41)
    rail(d, x0, x1, tap2 + 0.205)
    out.update(cp=cp, cn=cn, xnc=xnc, bc=bc, tap2=tap2 + 0.205)
    return out


# ------------------------------------------------------------------------------
# Upper n-well: load mirror in common centroid, A = xplm (MIR), B = xplo (GATE)
# row 1: dummy A A B B dummy, row 2: dummy B B A A dummy
# ------------------------------------------------------------------------------
def draw_upper_well(d, y, xc):
    w, l, _ = finger("xplm")
    length = row_length(6, l)
    l1 = Row(d, "plv", xc - length / 2, y, w, l, [V, V, "MIR", V, "GATE", V, V], [V, "MIR", "MIR", "MIR", "MIR", V])
    mir1 = l1.pads("MIR", "lo", 0)
    l1.extend("MIR", mir1)
    l1.dummies(V, "hi")
    tap_lo = l1.y1 + 1.0
    l1.extend(V, tap_lo + 0.2)
    l2 = Row(d, "plv", xc - length / 2, tap_lo + 0.41 + 1.0, w, l, [V, V, "GATE", V, "MIR", V, V],
             [V, "MIR", "MIR", "MIR", "MIR", V])
    mir2 = l2.pads("MIR", "hi", 0)
    l2.extend("MIR", mir2)
    l2.dummies(V, "lo")
    l2.extend(V, tap_lo + 0.2)
    tap(d, "nsdm", l1.x0, tap_lo, l1.x1, tap_lo + 0.41)
    rail(d, l1.x0, l1.x1, tap_lo + 0.205)
    d.box("nwell", l1.x0 - 0.4, y - 0.6, l1.x1 + 0.4, l2.y1 + 0.6)
    # power-down switch of MIR on the left: MIR below, VDD above, ENI from the left
    xhmr = upright(d, "plv", l1.x0 - 2.4, y + 3.0, "xhmr")
    d.hwire("met1", centre(xhmr[0])[0], l1.gx(1), mir1, W_PAD_LINE)
    met1_up(d, xhmr[0], mir1)
    met1_up(d, xhmr[1], tap_lo + 0.205)
    d.box("nwell", l1.x0 - 2.8, y + 2.4, l1.x0, y + 4.4)
    return {"l1": l1, "l2": l2, "mir1": mir1, "mir2": mir2, "tap": tap_lo + 0.205, "top": l2.y1 + 0.6,
            "bottom": y - 0.6, "xhmr": xhmr}


# ------------------------------------------------------------------------------
# Small devices
# ------------------------------------------------------------------------------
def upright(d, kind, x, y, name):
    """A one-finger device standing up: source (lower) and drain (upper) boxes, gate pad on the
    left. Returns (lower box, upper box, pad centre)."""
    w, l, _ = finger(name)
    mos = Mos(d, kind, x, y, w, l, "cc", vertical=True)
    pad = mos.gate_pad(0, "lo", PC_PDIFF if kind[0] == "p" else PC_DIFF)
    return mos.boxes[0], mos.boxes[1], pad


def met1_up(d, box, y, width=0.23):
    """A met1 line from the middle of a contact box up or down to y."""
    x, yb = centre(box)
    d.vwire("met1", x, yb, y, width)


# ------------------------------------------------------------------------------
# Holds on one poly gate (ENBI) in the channel right of the NMOS
# ------------------------------------------------------------------------------
def draw_holds(d, x, places, top):
    """places: {name: (y centre, drain net)}; each hold is [VSS] gate [drain] along x from x,
    all crossed by one vertical poly line, contacted at y = top. Returns {name: (source x,
    drain x, y)} and the contact point."""
    from kit import END_TERM
    w, l, _ = finger("xhfp")
    out = {}
    for name, (yc, _) in places.items():
        assert finger(name) == (w, l, 1)
        mos = Mos(d, "nlv", x, yc - w / 2, w, l, "cc")
        out[name] = (centre(mos.boxes[0])[0], centre(mos.boxes[1])[0], yc)
    g0 = x + END_TERM
    low = min(yc for yc, _ in places.values()) - w / 2 - 0.13
    d.box("poly", g0, low, g0 + l, top + 0.165)
    contact = (g0 + 0.6, top)
    d.box("poly", g0, top - 0.165, contact[0] + 0.165, top + 0.165)
    d.poly_contact(*contact)
    d.mcon(*contact)
    return out, contact


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    check_sizes()
    d = Drawing("ea")
    lower = draw_lower_well(d)
    b1, b2, inp = lower["b1"], lower["b2"], lower["inp"]
    xc = (b1.x0 + b1.x1) / 2
    nmos = draw_nmos(d, lower["top_tap"] + 0.205 + 0.4 + 0.6, xc)
    upper = draw_upper_well(d, nmos["tap2"] + 0.205 + 0.6 + 0.6, xc)
    s1, s2, cp, cn = nmos["s1"], nmos["s2"], nmos["cp"], nmos["cn"]
    l1, l2 = upper["l1"], upper["l2"]

    # channel right of the NMOS: holds, then trunks TAIL, BN, BC (met3)
    hx = nmos["x1"] + 0.4
    x_tail, x_bn, x_bc = hx + 1.7, hx + 2.7, hx + 3.7
    # left of the devices: spines VDD, VSS, ENI, ENBI (met3), VDD innermost for the tail's cap
    x_vdd, x_vss, x_eni, x_enbi = -5.0, -6.0, -7.0, -8.0
    x_ib, x_ibt = -1.2, -3.5                      # met2 joins of the bias rows' gate lines

    # --- fold nodes: two met3 trunks over the pair's centre, from the pair up to the cascodes
    # The pair's drains are joined above the row, not over it, so that neither fold line
    # crosses the other input's gates.
    x_fp, x_fn = cp.tx(1), cn.tx(1)
    y_fn_in, y_fp_in = inp.y1 + 0.45, inp.y1 + 1.0
    inp.extend("FOLDN", y_fn_in)
    inp.extend("FOLDP", y_fp_in)
    inp.bus("FOLDP", y_fp_in)
    inp.bus("FOLDN", y_fn_in)
    s1_bus = s1.y0 + 2.0
    s1.bus("FOLDP", s1_bus, reach=[x_fp])
    s2_fn, s2_fp = s2.y0 + 1.2, s2.y0 + 2.8
    s2.bus("FOLDN", s2_fn, reach=[x_fn])
    y_cs = cp.y0 + 1.45                            # cascode sources
    for x, y0, ys in ((x_fp, y_fp_in, (s1_bus, s2_fp)), (x_fn, y_fn_in, (s1_bus, s2_fn))):
        d.via2(x, y0)
        for y in ys:
            d.via2(x, y)
        d.vwire("met3", x, y0, y_cs, 0.3)
        d.via1(x, y_cs)
        d.via2(x, y_cs)

    # --- holds: TAIL, BN, FOLDN, FOLDP, BC up the poly line
    y_enbi = (cp.y1 + nmos["tap2"] - 0.185) / 2
    places = {"xhtl": (nmos["tap0"] + 1.3, "TAIL"), "xhbn": (nmos["tap0"] + 3.3, "BN"),
              "xhfn": (s1_bus, "FOLDN"), "xhfp": (s2_fp, "FOLDP"), "xhbc": (cp.y0 + 0.7, "BC")}
    holds, contact = draw_holds(d, hx, places, y_enbi)
    s1.bus("FOLDN", s1_bus, reach=[x_fn, holds["xhfn"][1]])
    s2.bus("FOLDP", s2_fp, reach=[x_fp, holds["xhfp"][1]])
    for name in ("xhfn", "xhfp"):
        sx, dx, y = holds[name]
        d.via1(dx, y)
    for name, trunk in (("xhtl", x_tail), ("xhbn", x_bn), ("xhbc", x_bc)):
        sx, dx, y = holds[name]
        d.via1(dx, y)
        d.hwire("met2", dx, trunk, y, W_BUS)
        d.via2(trunk, y)
    for name, rail_y in (("xhtl", nmos["tap0"]), ("xhbn", nmos["tap0"]), ("xhfn", nmos["tap1"]),
                         ("xhfp", nmos["tap1"]), ("xhbc", nmos["tap2"])):
        sx, dx, y = holds[name]
        d.vwire("met1", sx, y, rail_y, 0.23)
    for rail_y in (nmos["tap0"], nmos["tap1"], nmos["tap2"]):
        rail(d, nmos["x1"], holds["xhtl"][0] + 0.1, rail_y)

    # --- bias rows: drains to the right trunks
    b1.bus("TAIL", b1.y0 + 1.0, reach=[x_tail])
    b1.bus("BN", b1.y0 + 3.0, reach=[x_bn])
    b2.bus("BN", b2.y0 + 1.0, reach=[x_bn])
    b2.bus("TAIL", b2.y0 + 2.0, reach=[x_tail])
    b2.bus("BC", b2.y0 + 3.0, reach=[x_bc])
    y_tail_in = inp.y0 + 1.0
    inp.bus("TAIL", y_tail_in, reach=[x_tail])
    for x, ys in ((x_tail, (b1.y0 + 1.0, b2.y0 + 2.0, y_tail_in, places["xhtl"][0])),
                  (x_bn, (b1.y0 + 3.0, b2.y0 + 1.0, places["xhbn"][0], nmos["bn_low"], nmos["bn_high"])),
                  (x_bc, (b2.y0 + 3.0, nmos["bc"], places["xhbc"][0]))):
        for y in ys:
            d.via2(x, y)
        d.vwire("met3", x, min(ys), max(ys), 0.3)
    # gate lines of the NMOS out to the trunks on met2
    xnb = nmos["xnb"]
    for y, x_from in ((nmos["bn_low"], xnb.gx(2)), (nmos["bn_high"], s2.gx(1)), (nmos["bc"], cn.gx(1))):
        end = nmos["x1"] - 0.3
        d.hwire("met1", x_from, end, y, W_PAD_LINE)
        d.via1(end, y)
        d.hwire("met2", end, x_bn if y != nmos["bc"] else x_bc, y, W_BUS)

    # --- cascode drains up to the load mirror: MIR and GATE risers (met3)
    y_cd = cp.y0 + 0.55
    cp.bus("MIR", y_cd)
    cn.bus("GATE", y_cd)
    x_mir, x_gate = cp.tx(0), cn.tx(2)
    y_l1g, y_l2g = l1.y0 + 4.0, l2.y0 + 4.0
    l1.bus("GATE", y_l1g, reach=[x_gate])
    l2.bus("GATE", y_l2g, reach=[x_gate])
    d.via2(x_mir, y_cd)
    d.via2(x_gate, y_cd)
    for y in (upper["mir1"], upper["mir2"]):
        d.via1(x_mir, y)
        d.via2(x_mir, y)
    d.vwire("met3", x_mir, y_cd, upper["mir2"], 0.3)
    for y in (y_l1g, y_l2g):
        d.via2(x_gate, y)
    top = upper["top"] + 0.6
    d.vwire("met3", x_gate, y_cd, top, 0.3)

    # --- ENBI: along the top of the NMOS to the holds' poly line
    d.via1(*contact)
    d.hwire("met2", x_enbi, contact[0], y_enbi, W_BUS)
    d.via2(x_enbi, y_enbi)

    # --- left: joins of the bias rows' gate lines, power-down switch of IB, spines
    for y, row in ((lower["ib1"], b1), (lower["ib2"], b2)):
        d.hwire("met1", x_ib, row.gx(row.gates("IB")[0]), y, W_PAD_LINE)
        d.via1(x_ib, y)
    d.vwire("met2", x_ib, lower["ib1"], lower["ib2"], 0.3)
    for y, row in ((lower["ibt1"], b1), (lower["ibt2"], b2)):
        d.hwire("met1", x_ibt, row.gx(row.gates("IBT")[0]), y, W_PAD_LINE)
        d.via1(x_ibt, y)
    d.vwire("met2", x_ibt, lower["ibt1"], lower["ibt2"], 0.3)
    low_box, high_box, eni_low = lower["xhib"]
    d.via1(*centre(low_box))
    d.hwire("met2", centre(low_box)[0], x_ib, centre(low_box)[1], 0.32)
    met1_up(d, high_box, lower["mid_tap"])
    for (x, y) in (eni_low, upper["xhmr"][2]):
        d.hwire("met1", x_eni, x, y, W_PAD_LINE)
        via_stack(d, x_eni, y, 1, 3)
    d.hwire("met1", x_enbi, lower["xdum"].tx(0), lower["enbi"], 0.23)
    via_stack(d, x_enbi, lower["enbi"], 1, 3)
    vdd_rails = (lower["mid_tap"], lower["top_tap"], upper["tap"])
    for y in vdd_rails:
        rail(d, x_vdd, xc, y)
        via_stack(d, x_vdd, y, 1, 3)
    vss_rails = (nmos["tap0"], nmos["tap1"], nmos["tap2"])
    for y in vss_rails:
        rail(d, x_vss, nmos["x0"], y)
        via_stack(d, x_vss, y, 1, 3)

    # --- the tail's delay resistor: four segments up the left edge, both ends at the bottom
    seg_l = SIZES["xrt"]["l"] / RES_SEGMENTS
    xr = [x_enbi - 2.4 - SIZES["xrt"]["w"] - k * RES_PITCH for k in range(RES_SEGMENTS)]
    yr = lower["ib1"] - 0.28
    width = SIZES["xrt"]["w"]
    heads = [resistor(d, x + width / 2, yr + HIPO_HEAD, width, seg_l) for x in xr]
    for a, b, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        ya = (heads[a][end][1] + heads[a][end][3]) / 2
        d.hwire("met1", centre(heads[a][end])[0], centre(heads[b][end])[0], ya, 0.4)
    d.hwire("met1", centre(heads[0][0])[0], x_ib, lower["ib1"], W_PAD_LINE)
    d.hwire("met1", centre(heads[3][0])[0], x_ibt, lower["ibt1"], W_PAD_LINE)
    d.vwire("met1", centre(heads[3][0])[0], lower["ibt1"], centre(heads[3][0])[1], 0.29)
    x_left = xr[3] - 0.6

    # --- the tail's capacitor over the bias rows: bottom plate to the VDD spine, top to IBT
    wct = SIZES["xct"]["w"]
    cx, cy = 1.0, lower["b2"].y1 + 1.0 - wct
    bar = b1.y0 + 2.0
    mim(d, cx, cy, wct, wct, bar=bar)
    d.via2(x_ibt, bar)
    d.square("via3", x_ibt, bar, 0.2)
    d.square("met4", x_ibt, bar, 0.5)
    d.hwire("met4", x_ibt, cx + wct / 2, bar, 0.6)
    d.hwire("met3", x_vdd, cx, lower["mid_tap"], 0.5)

    # --- capacitor column: Cb (FOLDP / VSS) below, Cc (FOLDN / VOUT) above, Cd (GATE / VOUT)
    # beside Cc over the load mirror's corner, on Cc's bottom plate
    wb, wcc, wcd = SIZES["xcb"]["w"], SIZES["xcc"]["w"], SIZES["xcd"]["w"]
    cap_x = x_bc + 0.15 + MIM_CLEAR + 0.2
    y_top_cap = upper["top"]
    cc_y = y_top_cap - wcc
    cb_y = cc_y - MIM_ENC - MIM_CLEAR - 0.2 - wb
    y_fp4, y_fn4 = lower["top_tap"] + 0.8, nmos["tap1"]
    mim(d, cap_x, cb_y, wb, wb, bar=y_fp4)
    mim(d, cap_x, cc_y, wcc, wcc, bar=y_fn4)
    cd_x = cap_x - 1.6 - wcd                  # capm.2b: 1.2 um between the two caps' plates
    if cd_x - MIM_ENC - MIM_CLEAR < x_gate + 0.25:
        raise SystemExit("ea.py: the floorplan does not fit: Cd reaches the GATE riser")
    cd_y = y_top_cap - wcd
    y_g4 = cd_y + wcd / 2
    mim(d, cd_x, cd_y, wcd, wcd, bar=y_g4)
    d.box("met3", cd_x - MIM_ENC, cd_y - MIM_ENC, cap_x + wcc + MIM_ENC, y_top_cap + MIM_ENC)
    for x, y, to in ((x_fp, y_fp4, cap_x + wb / 2), (x_fn, y_fn4, cap_x + wcc / 2), (x_gate, y_g4, cd_x + wcd / 2)):
        d.square("via3", x, y, 0.2)
        d.square("met3", x, y, 0.5)
        d.square("met4", x, y, 0.5)
        d.hwire("met4", x, to, y, 0.6)
    # Cb's bottom plate to the substrate taps' rail
    x_cbv = cap_x - MIM_ENC - 0.6
    rail(d, holds["xhtl"][0], x_cbv, nmos["tap0"])
    via_stack(d, x_cbv, nmos["tap0"], 1, 3)
    d.hwire("met3", x_cbv, cap_x, nmos["tap0"], 0.5)

    # --- pins
    y_top = y_top_cap + 0.6
    for x, name in ((x_vdd, "VDD"), (x_vss, "VSS"), (x_eni, "ENI"), (x_enbi, "ENBI")):
        low = {"VDD": lower["mid_tap"], "VSS": nmos["tap0"], "ENI": eni_low[1], "ENBI": lower["enbi"]}[name]
        d.vwire("met3", x, low, y_top, 0.3)
        d.label("met3", name, x, y_top - 0.3, pin=(x - 0.15, y_top - 0.6, x + 0.15, y_top))
    d.vwire("met3", x_gate, y_cd, y_top, 0.3)
    d.label("met3", "GATE", x_gate, y_top - 0.3, pin=(x_gate - 0.15, y_top - 0.6, x_gate + 0.15, y_top))
    for y, name in ((lower["fb"], "FB"), (lower["vref"], "VREF")):
        d.hwire("met1", x_left, inp.gx(inp.gates(name)[0]), y, W_PAD_LINE)
        d.label("met1", name, x_left + 0.3, y, pin=(x_left - 0.145, y - 0.145, x_left + 0.6, y + 0.145))
    y_bottom = cb_y - MIM_ENC
    d.vwire("met2", x_ib, y_bottom, lower["ib1"], 0.3)
    d.label("met2", "IB", x_ib, y_bottom + 0.3, pin=(x_ib - 0.15, y_bottom, x_ib + 0.15, y_bottom + 0.6))
    xv = cap_x + wcc + MIM_ENC
    d.label("met3", "VOUT", xv - 0.3, cc_y + wcc / 2, pin=(xv - 0.6, cc_y + wcc / 2 - 0.3, xv, cc_y + wcc / 2 + 0.3))

    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "ea", "Write the error amplifier's layout as GDS.")
