#!/usr/bin/env python3
# ==============================================================================
# vref_netlist.py  types out the regular parts of cells/vref.spice
# ==============================================================================
"""Write cells/vref.spice (and the probed copy benches/vref_probe.spice).

The native chain, ladder and tree are regular, so they are typed out here;
the sizes and the reasons for them are the constants below.
"""
import math
import sys
from pathlib import Path

# native chain
CHAIN_SEGMENTS = 72
CHAIN_W = 2.0
CHAIN_L = 0.9

# stack
# Third cut: VREF moves to the stack's zero-TC level. Measured with the wide native
# (tt/ss/ff, 0-70 C, at the code nearest the tt code-8 level): ss at code 15 droops when
# cold and ff at a low code droops when hot; the ss droop grows and the ff droop shrinks
# as the level rises. At 0.645 V ff reaches -14 mV at 70 C, at 0.678 V ss reaches -7.2 mV
# at 0 C; 0.670 V (M2 84/2 below, ladder w=1) is the lowest level run that holds +/-7 mV
# at all three corners (ss -6.6 mV at 0 C, ff -6.0 mV at 70 C).
# M3: 4 x 0.42/16 in series, gates at VMID: weak; one 0.42/16 gave VMID 0.41 V, and a
# single longer device gains almost nothing (L = 32: +3 mV), while the series chain keeps
# the L = 16 threshold and adds ~45 mV, so VMID ~0.45 V widens the trim range to ~79 mV.
# M2 84/2, 12 fingers of 7 um: strong, sets VREF = 0.670 V at code 8 with VMID held high.
M2_W, M2_L, M2_NF = 84.0, 2.0, 12
M3_W, M3_L, M3_NF = 0.42, 16.0, 1
M3_SEGMENTS = 4
M3_COMMENT = "weak, 4 x l=16 in series: VMID ~0.45 V, ~79 mV trim range"

# ladder
# w=1 l=0.15: the ladder draws from VMID beside M3 and its share grows with temperature;
# at w=2 ff sat at -8.6 mV at 70 C, at w=1 at -6.0 mV. It still carries >100x the
# tree's off current at ff, 70 C, 1.95 V (probe bench).
LADDER_W, LADDER_L, LADDER_NF = 1.0, 0.15, 1

# tree switches and trim inverters
TG_NW, TG_NL = 0.42, 4.0
TG_PW, TG_PL = 0.42, 4.0
INV_NW, INV_NL = 0.42, 1.0
INV_PW, INV_PL = 0.42, 1.0

# wells: M2's p-well (12 fingers at ~3 um pitch by 7 um, 1.5 um enclosure), the deep n-well
# under it with 3 um more on each side (ring included)
PWELL_AREA, PWELL_PERIM = 390.0, 98.0
DNWELL_AREA, DNWELL_PERIM = 720.0, 122.0

# p-well to deep n-well junction capacitance at ~0.45 V reverse bias (kit's pw2dn card:
# cj 0.38 fF/um^2, mj 0.34, cjsw 0.37 fF/um, mjsw 0.23, pb 0.59 V)
PWELL_CJ, PWELL_CJSW = 0.31, 0.325

# MIM from PW to VMID against supply steps
HOLD_SIDE = 14.0

DIFF = 0.29


def junctions(w, nf):
    wf = w / nf
    nd = math.ceil(nf / 2)
    ns = nf // 2 + 1
    return (f"ad={nd * wf * DIFF:.4g} as={ns * wf * DIFF:.4g} "
            f"pd={2 * nd * (wf + DIFF):.4g} ps={2 * ns * (wf + DIFF):.4g}")


def fet(name, d, g, s, b, model, w, l, nf, comment=""):
    line = (f"{name:<8} {d:<7} {g:<7} {s:<7} {b:<7} sky130_fd_pr__{model:<11} "
            f"w={w:<5g} l={l:<5g} nf={nf:<2d} {junctions(w, nf)}")
    return line + (f"  $ {comment}" if comment else "")


def netlist(probe=False):
    name = "vref_probe" if probe else "vref"
    out = []
    out.append("* " + "=" * 78)
    if probe:
        out.append("* vref_probe.spice  vref with current probes on ladder and taps")
    else:
        out.append("* vref.spice  picowatt reference, trimmed by body bias")
    out.append("* " + "=" * 78)
    out.append("* typed out by cells/vref_netlist.py; edit the script, not this file")
    out.append(f".subckt {name} VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF")
    out.append("")

    out.append("* native chain, one long native at VGS = 0")
    out.append(f"* {CHAIN_SEGMENTS} x w={CHAIN_W:g} l={CHAIN_L:g}: ~0.4 nA at tt, sigma(Vth) of the chain"
               " ~1 mV (kit bins stop at l=0.908)")
    nodes = ["VDD"] + [f"chain{i}" for i in range(1, CHAIN_SEGMENTS)] + ["VREF"]
    for i in range(CHAIN_SEGMENTS):
        out.append(fet(f"xchain{i}", nodes[i], "VREF", nodes[i + 1], "VSS",
                       "nfet_03v3_nvt", CHAIN_W, CHAIN_L, 1))
    out.append("")

    out.append("* diode stack")
    out.append(fet("xm2", "VREF", "VREF", "VMID", "PW", "nfet_01v8", M2_W, M2_L, M2_NF,
                   "strong, 12 x 7 um: VREF 0.670 V; own p-well over DNW"))
    m3_nodes = ["VMID"] + [f"m3_{i}" for i in range(1, M3_SEGMENTS)] + ["VSS"]
    for i in range(M3_SEGMENTS):
        out.append(fet(f"xm3_{i}" if M3_SEGMENTS > 1 else "xm3", m3_nodes[i], "VMID", m3_nodes[i + 1],
                       "VSS", "nfet_01v8", M3_W, M3_L, M3_NF, M3_COMMENT if i == 0 else ""))
    out.append("")

    out.append("* wells of M2, deep n-well and its ring on VREF")
    out.append(f"* The p-well to deep n-well junction (pw2dn, {PWELL_AREA:g} um^2) is not the kit's diode: with")
    out.append("* its anode off ground the kit's level-3 diode loses current in ngspice-45, and the")
    out.append("* operating point lands on a false state with every tap at VSS. Its capacitance is")
    out.append("* an estimate below (its leakage, a few fA, is left out); the drawn cell drops it")
    cap = PWELL_AREA * PWELL_CJ + PWELL_PERIM * PWELL_CJSW
    out.append(f"cpwell   PW      VREF     {cap:.0f}f  $ estimated junction capacitance, p-well to deep n-well")
    out.append("* hold on M2's body: a 1.6 -> 1.95 V supply step couples the tree's gate drive into PW, which")
    out.append("* rose 3.9 mV above VMID at code 0 (fast) without it; 14x14 um (~0.4 pF) keeps >= 7 mV of")
    out.append("* reverse bias. It slows PW's settling after a trim change in proportion")
    out.append(f"xhold    PW      VMID     sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIDE:g} l={HOLD_SIDE:g}")
    out.append(f"xdnwell  VSS     VREF     sky130_fd_pr__model__parasitic__diode_ps2dn "
               f"area={DNWELL_AREA:g} perim={DNWELL_PERIM:g}  $ deep n-well to substrate")
    out.append("")

    out.append("* ladder, tap k at k/16 of VMID; each PMOS in its own n-well on its source")
    taps = ["VSS"] + [f"tap{k}" for k in range(1, 16)] + ["VMID"]
    for k in range(16):
        upper, lower = taps[k + 1], taps[k]
        if probe:
            # sense source in series with each ladder device
            out.append(f"vladder{k} {upper} ladder_s{k} 0")
            upper = f"ladder_s{k}"
        out.append(fet(f"xladder{k}", lower, lower, upper, upper, "pfet_01v8",
                       LADDER_W, LADDER_L, LADDER_NF))
    out.append("")

    out.append("* trim inverters, one gate load on each pin")
    for bit in range(4):
        pin, low, high = f"TRIM{bit}", f"trim{bit}_low", f"trim{bit}_high"
        out.append(fet(f"xinvp{bit}a", low, pin, "VDD", "VDD", "pfet_01v8", INV_PW, INV_PL, 1))
        out.append(fet(f"xinvn{bit}a", low, pin, "VSS", "VSS", "nfet_01v8", INV_NW, INV_NL, 1))
        out.append(fet(f"xinvp{bit}b", high, low, "VDD", "VDD", "pfet_01v8", INV_PW, INV_PL, 1))
        out.append(fet(f"xinvn{bit}b", high, low, "VSS", "VSS", "nfet_01v8", INV_NW, INV_NL, 1))
    out.append("")

    out.append("* tap tree, code = TRIM3..TRIM0 selects tap k = 15 - code")
    out.append("* l=4 switches; the PMOS n-well sits on VMID, above every tap, because on VDD")
    out.append("* its gate-induced drain leakage (~1 pA at ss, 0 C) would swamp the ladder")

    def tg(name, a, b, bit, when_high):
        on_n = f"trim{bit}_high" if when_high else f"trim{bit}_low"
        on_p = f"trim{bit}_low" if when_high else f"trim{bit}_high"
        return [fet(f"{name}n", a, on_n, b, "VSS", "nfet_01v8", TG_NW, TG_NL, 1),
                fet(f"{name}p", a, on_p, b, "VMID", "pfet_01v8", TG_PW, TG_PL, 1)]

    # level inputs: code c uses tap 15 - c
    level = []
    for c in range(16):
        tap = taps[15 - c]
        if probe:
            out.append(f"vtap{15 - c} {tap} tree_tap{15 - c} 0")
            tap = f"tree_tap{15 - c}"
        level.append(tap)
    for bit in range(4):
        nxt = []
        for m in range(len(level) // 2):
            node = "PW" if len(level) == 2 else f"level{bit + 1}_{m}"
            out += tg(f"xtg{bit}_{m}a", level[2 * m], node, bit, False)
            out += tg(f"xtg{bit}_{m}b", level[2 * m + 1], node, bit, True)
            nxt.append(node)
        level = nxt
    out.append("")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    (root / "cells" / "vref.spice").write_text(netlist())
    (root / "benches" / "vref_probe.spice").write_text(netlist(probe=True))
