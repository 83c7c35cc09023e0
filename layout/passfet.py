#!/usr/bin/env python3
# ==============================================================================
# passfet.py  drawn pass device and power-down clamps, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import LICON, PC_PDIFF, Drawing, Mos, strip_to, tap, run  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes, as in cells/passfet.spice
# ------------------------------------------------------------------------------
PASS_W, PASS_L, PASS_NF = 660.0, 0.19, 66
PU_W, PU_L = 2.0, 0.15
PD_W, PD_L = 1.0, 0.5

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# x = 0 is the left end of the pass device's diffusion, y = 0 its bottom
FINGER = PASS_W / PASS_NF
BAR_Y = FINGER + 0.365      # gate bar's contacts
VOUT_BAND = (0.35, 4.75)    # met2 buses over the device
VDD_BAND = (5.25, 9.65)
VIA_PITCH = 0.5
TAP_GAP = 0.27              # diffusion to tap
TAP_W = 0.41
PU_Y = FINGER + 1.3         # xpu diffusion bottom
PD_Y = -3.2                 # xpd diffusion bottom
W_LINE = 0.3


def band_vias(d, x, band):
    """A column of via1 on one terminal strip, inside a met2 band."""
    y = band[0] + 0.3
    while y <= band[1] - 0.3 + 1e-6:
        d.via1(x, y)
        y += VIA_PITCH


# ------------------------------------------------------------------------------
# Pass device: one row of fingers, sources (VDD) at both ends
# ------------------------------------------------------------------------------
def draw_pass(d):
    mos = Mos(d, "plv", 0.0, 0.0, FINGER, PASS_L, "c" * (PASS_NF + 1), poly_hi=0.3)
    x0, x1 = mos.gates[0][0], mos.gates[-1][1]

    # gate bar along the top, contacted over its whole length
    d.box("poly", x0, FINGER + 0.2, x1, BAR_Y + 0.165)
    bar = d.contact_column(x0, x1, BAR_Y - LICON / 2, BAR_Y + LICON / 2, along="x")
    d.box("npc", x0, BAR_Y - LICON / 2 - 0.1, x1, BAR_Y + LICON / 2 + 0.1)
    d.box("met1", bar[0], BAR_Y - 0.2, bar[2], BAR_Y + 0.2)

    # terminals to the met2 bands: even on VDD, odd on VOUT
    for k, box in enumerate(mos.boxes):
        x = (box[0] + box[2]) / 2
        band_vias(d, x, VDD_BAND if k % 2 == 0 else VOUT_BAND)

    # n-well taps at both ends, on the VDD band, and along the bottom
    left = -TAP_GAP - TAP_W
    right = mos.length + TAP_GAP
    bottom = tap(d, "nsdm", left, -TAP_GAP - TAP_W, right + TAP_W, -TAP_GAP)
    for tx in (left, right):
        box = tap(d, "nsdm", tx, 0.0, tx + TAP_W, FINGER)
        band_vias(d, (box[0] + box[2]) / 2, VDD_BAND)
        strip_to(d, box, (bottom[1] + bottom[3]) / 2)
    d.box("met2", left, VDD_BAND[0], right + TAP_W, VDD_BAND[1])
    d.box("met2", left, VOUT_BAND[0], right + TAP_W, VOUT_BAND[1])
    return {"length": mos.length, "left": left, "right": right + TAP_W, "bar": bar}


# ------------------------------------------------------------------------------
# Clamps: xpu above the gate bar in the same n-well, xpd below in the substrate
# ------------------------------------------------------------------------------
def draw_pull_up(d, x):
    """GATE to VDD, gate on ENI; returns the ENI pad."""
    mos = Mos(d, "plv", x, PU_Y, PU_W, PU_L, "cc", vertical=False)
    source, drain = mos.boxes
    pad = mos.gate_pad(0, "hi", PC_PDIFF)
    strip_to(d, drain, BAR_Y)
    sx = (source[0] + source[2]) / 2
    d.via1(sx, (source[1] + source[3]) / 2)
    d.vwire("met2", sx, (source[1] + source[3]) / 2, VDD_BAND[1] - 0.2, W_LINE)
    # n-well tap beside the source
    tx = mos.bbox()[0] - TAP_GAP - TAP_W
    box = tap(d, "nsdm", tx, PU_Y, tx + TAP_W, PU_Y + PU_W)
    d.hwire("met1", (box[0] + box[2]) / 2, sx, (source[1] + source[3]) / 2, 0.23)
    return pad


def draw_pull_down(d, x):
    """VOUT to VSS, gate on ENBI; returns the ENBI pad and the VSS tap's strip."""
    mos = Mos(d, "nlv", x, PD_Y, PD_W, PD_L, "cc")
    source, drain = mos.boxes
    pad = mos.gate_pad(0, "lo")
    dx = (drain[0] + drain[2]) / 2
    d.via1(dx, (drain[1] + drain[3]) / 2)
    d.vwire("met2", dx, (drain[1] + drain[3]) / 2, VOUT_BAND[0] + 0.2, W_LINE)
    # substrate tap to the left of the source
    tx = mos.bbox()[0] - TAP_GAP - TAP_W
    box = tap(d, "psdm", tx, PD_Y, tx + TAP_W, PD_Y + PD_W + 0.4)
    sx = (source[0] + source[2]) / 2
    d.hwire("met1", (box[0] + box[2]) / 2, sx, (source[1] + source[3]) / 2, 0.23)
    return pad, box


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    d = Drawing("passfet")
    device = draw_pass(d)
    eni = draw_pull_up(d, 1.0)
    enbi, vss = draw_pull_down(d, 3.0)

    # one n-well over the pass device, its taps and xpu
    d.box("nwell", device["left"] - 0.18, -TAP_GAP - TAP_W - 0.18, device["right"] + 0.18, PU_Y + PU_W + 0.6)

    # labels
    width = device["right"] - device["left"]
    cx = device["left"] + width / 2
    d.label("met2", "VDD", cx, sum(VDD_BAND) / 2, pin=(cx - 1.0, VDD_BAND[0], cx + 1.0, VDD_BAND[1]))
    d.label("met2", "VOUT", cx, sum(VOUT_BAND) / 2, pin=(cx - 1.0, VOUT_BAND[0], cx + 1.0, VOUT_BAND[1]))
    bar = device["bar"]
    gx = bar[2] - 2.0
    d.label("met1", "GATE", gx, BAR_Y, pin=(gx - 0.5, BAR_Y - 0.2, gx + 0.5, BAR_Y + 0.2))
    d.label("met1", "ENI", eni[0], eni[1], pin=(eni[0] - 0.145, eni[1] - 0.145, eni[0] + 0.145, eni[1] + 0.145))
    d.label("met1", "ENBI", enbi[0], enbi[1],
            pin=(enbi[0] - 0.145, enbi[1] - 0.145, enbi[0] + 0.145, enbi[1] + 0.145))
    vy = (vss[1] + vss[3]) / 2
    d.label("met1", "VSS", (vss[0] + vss[2]) / 2, vy, pin=(vss[0], vy - 0.2, vss[2], vy + 0.2))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "passfet", "Write the pass device's layout as GDS.")
