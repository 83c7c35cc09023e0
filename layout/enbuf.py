#!/usr/bin/env python3
# ==============================================================================
# enbuf.py  drawn enable buffer, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import END_TERM, Drawing, Mos, strip_to, tap, run  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Every NMOS ends at N_TOP and every PMOS starts at P_BOTTOM. The gap holds the
# gate pads, 0.4 um off the NMOS so that their li clears the drain strips of a
# 0.15 um gate.
N_TOP, P_BOTTOM = 3.0, 3.9
PAD_Y = N_TOP + 0.4
VSS_Y, VDD_Y = 0.25, 6.505
STAGE_X = (0.0, 2.0)        # left end of each stage's NMOS
JOIN_X = 1.3                # ENBI from met2 to met1
RIGHT = 4.0                 # right edge of taps and rails

W_LINE = 0.3
W_RAIL = 0.5

# (nmos w, l), (pmos w, l) of each stage, as in cells/enbuf.spice
STAGES = (((0.5, 0.15), (1.0, 0.15)),
          ((2.0, 0.15), (2.0, 0.5)))


# ------------------------------------------------------------------------------
# One inverter: gates on one line through the gap, drains joined on met2
# ------------------------------------------------------------------------------
def inverter(d, x, nmos_size, pmos_size):
    (nw, nl), (pw, pl) = nmos_size, pmos_size
    nmos = Mos(d, "nlv", x, N_TOP - nw, nw, nl, "cc")
    gate_x = x + END_TERM + nl / 2
    pmos = Mos(d, "plv", gate_x - END_TERM - pl / 2, P_BOTTOM, pw, pl, "cc")

    # gate line and input pad; the PMOS gate's own width from the pad up, as a narrower
    # neck under a 0.5 um gate leaves a poly notch of 0.205 um beside the pad
    d.box("poly", gate_x - nl / 2, N_TOP, gate_x + nl / 2, PAD_Y)
    d.box("poly", gate_x - pl / 2, PAD_Y, gate_x + pl / 2, P_BOTTOM)
    d.poly_contact(gate_x, PAD_Y)
    d.mcon(gate_x, PAD_Y)

    # sources to the rails
    strip_to(d, nmos.boxes[0], VSS_Y)
    strip_to(d, pmos.boxes[0], VDD_Y)

    # output: both drains up to met2
    n_drain, p_drain = nmos.term_xy(1), pmos.term_xy(1)
    d.via1(*n_drain)
    d.via1(*p_drain)
    d.vwire("met2", n_drain[0], n_drain[1], p_drain[1], W_LINE)
    d.hwire("met2", n_drain[0], p_drain[0], p_drain[1], W_LINE)
    return (gate_x, PAD_Y), n_drain


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    d = Drawing("enbuf")
    (en_pad, enbi), (enbi_pad, eni) = (inverter(d, x, *sizes) for x, sizes in zip(STAGE_X, STAGES))

    # ENBI to the second gate, down to met1 between the stages to clear ENI's met2
    d.via1(JOIN_X, PAD_Y)
    d.hwire("met2", enbi[0], JOIN_X, PAD_Y, W_LINE)
    d.hwire("met1", JOIN_X, enbi_pad[0], PAD_Y, 0.23)

    # substrate tap on VSS, well tap on VDD
    left = -0.4
    tap(d, "psdm", left, VSS_Y - 0.205, RIGHT, VSS_Y + 0.205)
    tap(d, "nsdm", left, VDD_Y - 0.205, RIGHT, VDD_Y + 0.205)
    d.hwire("met1", left, RIGHT, VSS_Y, W_RAIL)
    d.hwire("met1", left, RIGHT, VDD_Y, W_RAIL)
    d.box("nwell", left - 0.2, P_BOTTOM - 0.3, RIGHT + 0.2, VDD_Y + 0.4)

    # ports
    d.label("met1", "VSS", RIGHT - 0.3, VSS_Y, pin=(RIGHT - 0.5, VSS_Y - 0.25, RIGHT, VSS_Y + 0.25))
    d.label("met1", "VDD", RIGHT - 0.3, VDD_Y, pin=(RIGHT - 0.5, VDD_Y - 0.25, RIGHT, VDD_Y + 0.25))
    d.label("met1", "EN", *en_pad, pin=(en_pad[0] - 0.145, en_pad[1] - 0.145,
                                        en_pad[0] + 0.145, en_pad[1] + 0.145))
    for name, (x, y) in (("ENBI", enbi), ("ENI", eni)):
        d.label("met2", name, x, y + 0.5, pin=(x - 0.15, y + 0.35, x + 0.15, y + 0.65))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "enbuf", "Write the enable buffer's layout as GDS.")
