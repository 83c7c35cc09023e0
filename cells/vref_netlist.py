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
LADDER_MODEL = "pfet_01v8"

# tree switches and trim inverters
# Thick oxide in the tree. A pfet_01v8 with its gate at VDD leaks gate-induced drain current
# from its well into the taps (8 fA each at ss, 0 C, 1.95 V), which gave VREF -8.7 mV over
# 1.6-1.95 V at slow; pfet_g5v0d10v5 leaks 0.05 fA, whatever the gate. The NMOS are thick too:
# at power-on their channel charge lands on isolated tree nodes, 4x less than nfet_01v8's.
TG_N_MODEL, TG_NW, TG_NL = "nfet_g5v0d10v5", 0.42, 4.0
TG_P_MODEL, TG_PW, TG_PL = "pfet_g5v0d10v5", 0.42, 4.0
TG_P_WELL = "VREF"
INV_NW, INV_NL = 0.42, 1.0
INV_PW, INV_PL = 0.42, 1.0

# body hold
# MIM from PW to VSS, 40x40 um (~3.2 pF): on VMID it dragged PW with the stack at power-on;
# on VSS it divides the tree's channel charge and supply coupling down to a few mV
HOLD_SIDE = 40.0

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
    out.append(f".subckt {name} VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF SEL PW")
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

    out.append("* body hold, deep n-well and its ring on VREF")
    out.append(f"xhold    PW      VSS      sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIDE:g} l={HOLD_SIDE:g}")
    out.append("* At power-on the four on switches between the selected tap and PW put their channel")
    out.append("* charge on PW. The same device on VMID, gate at VDD, puts more on M2's source, so")
    out.append("* the body stays below it while VDD rises")
    out.append(fet("xkick", "VMID", "VDD", "VMID", "VSS", TG_N_MODEL, TG_NW, TG_NL, 1))
    out.append("")

    out.append("* ladder, tap k at k/16 of VMID; each PMOS in its own n-well on its source")
    taps = ["VSS"] + [f"tap{k}" for k in range(1, 16)] + ["VMID"]
    for k in range(16):
        upper, lower = taps[k + 1], taps[k]
        if probe:
            # sense source in series with each ladder device
            out.append(f"vladder{k} {upper} ladder_s{k} 0")
            upper = f"ladder_s{k}"
        out.append(fet(f"xladder{k}", lower, lower, upper, upper, LADDER_MODEL,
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

    out.append("* tap tree, code = TRIM3..TRIM0 selects tap k = 15 - code onto SEL, which the")
    out.append("* assist's cut joins to PW")
    out.append("* thick-oxide switches; the PMOS wells sit on VREF, above every tap")

    def tg(name, a, b, bit, when_high):
        on_n = f"trim{bit}_high" if when_high else f"trim{bit}_low"
        on_p = f"trim{bit}_low" if when_high else f"trim{bit}_high"
        return [fet(f"{name}n", a, on_n, b, "VSS", TG_N_MODEL, TG_NW, TG_NL, 1),
                fet(f"{name}p", a, on_p, b, TG_P_WELL, TG_P_MODEL, TG_PW, TG_PL, 1)]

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
            node = "SEL" if len(level) == 2 else f"level{bit + 1}_{m}"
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
