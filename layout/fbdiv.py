#!/usr/bin/env python3
# ==============================================================================
# fbdiv.py  drawn feedback divider and feed-forward capacitor, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import MIM_CLEAR, MIM_ENC, MIM_STRIP, Drawing, mim, resistor, tap, via_stack, run  # noqa: E402

# ------------------------------------------------------------------------------
# Sizes, as in cells/fbdiv.spice
# ------------------------------------------------------------------------------
UNIT_W, UNIT_L = 2.85, 34.0
CFF_SIDE = 24.0

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Column p holds a unit at x = p * PITCH, its body from y = 0 to UNIT_L. Columns 0 and 10
# are dummies; R2 takes the odd columns and R1 the even ones between, so both have their
# centroid on column 5.
PITCH = 4.05
DUMMIES = (0, 10)
R1 = (2, 4, 6, 8)           # VOUT, n1, n2, n3, FB
R2 = (1, 3, 5, 7, 9)        # FB, m1, m2, m3, m4, VSS
TAP_OFFSET = 2.83           # tap strip centre from the outer unit's centre
LOW_HEAD, HIGH_HEAD = -1.005, UNIT_L + 0.995     # centres of the heads' met1
TRACK_FB, TRACK_B, TRACK_C, TRACK_VOUT = -3.2, -4.0, -4.8, -5.6
TRACK_T1, TRACK_T2, TRACK_VSS = UNIT_L + 3.6, UNIT_L + 4.4, UNIT_L + 5.2
CAP_X = 10 * PITCH + TAP_OFFSET + 4.0
CAP_Y = TRACK_FB + 1.0
W_LINE = 0.3


def column_x(p):
    return p * PITCH


def drop(d, p, head_y, track_y):
    """Head of column p to a met2 track: met1 down or up, then via1."""
    x = column_x(p)
    d.vwire("met1", x, head_y, track_y, W_LINE)
    d.via1(x, track_y)


def join(d, a, b, head_y, track_y):
    """Heads of columns a and b at one end, over a met2 track."""
    drop(d, a, head_y, track_y)
    drop(d, b, head_y, track_y)
    d.hwire("met2", column_x(a), column_x(b), track_y, W_LINE)


# ------------------------------------------------------------------------------
# Divider: eleven columns, dummies at both ends, substrate taps beside them
# ------------------------------------------------------------------------------
def draw_divider(d):
    heads = {}
    for p in range(11):
        heads[p] = resistor(d, column_x(p), 0.0, UNIT_W, UNIT_L)

    # taps on VSS, joined over the top
    # The strip's middle must fall on the grid, or the contacts round to uneven spacing, so
    # its length is a whole number of 10 nm.
    left, right = column_x(0) - TAP_OFFSET, column_x(10) + TAP_OFFSET
    bottom = LOW_HEAD - 1.0
    top = bottom + round((HIGH_HEAD + 1.0 - bottom) / 0.01) * 0.01
    for x in (left, right):
        box = tap(d, "psdm", x - 0.205, bottom, x + 0.205, top)
        d.box("met1", box[0], box[1], box[2], TRACK_VSS + 0.15)
        d.via1(x, TRACK_VSS)
    d.hwire("met2", left, right, TRACK_VSS, W_LINE)

    # dummies: both heads to their tap
    for p, x in ((0, left), (10, right)):
        for head_y in (LOW_HEAD, HIGH_HEAD):
            d.hwire("met1", column_x(p), x, head_y, 0.6)

    # R1: VOUT at column 2's lower head, FB at column 8's lower head
    join(d, 2, 4, HIGH_HEAD, TRACK_T2)
    join(d, 4, 6, LOW_HEAD, TRACK_B)
    join(d, 6, 8, HIGH_HEAD, TRACK_T2)

    # R2: FB at column 1's lower head, VSS at column 9's upper head
    join(d, 1, 3, HIGH_HEAD, TRACK_T1)
    join(d, 3, 5, LOW_HEAD, TRACK_C)
    join(d, 5, 7, HIGH_HEAD, TRACK_T1)
    join(d, 7, 9, LOW_HEAD, TRACK_B)
    d.hwire("met1", column_x(9), column_x(10), HIGH_HEAD, 0.6)

    # FB and VOUT tracks along the bottom, out to the capacitor
    join(d, 1, 8, LOW_HEAD, TRACK_FB)
    drop(d, 2, LOW_HEAD, TRACK_VOUT)
    return left, right


# ------------------------------------------------------------------------------
# Feed-forward capacitor: VOUT on the top plate, FB on the bottom plate
# ------------------------------------------------------------------------------
def draw_feed_forward(d):
    strips = mim(d, CAP_X, CAP_Y, CFF_SIDE, CFF_SIDE)

    # bottom plate down to the FB track
    d.box("met3", CAP_X - MIM_ENC, TRACK_FB - 0.3, CAP_X + 3.0, CAP_Y)
    d.hwire("met2", column_x(8), CAP_X + 2.0, TRACK_FB, W_LINE)
    d.via2(CAP_X + 2.0, TRACK_FB)

    # top plate strips down to a met4 bar, then to the VOUT track clear of the bottom plate
    landing = CAP_X - MIM_ENC - MIM_CLEAR - 0.5
    for sx in strips:
        d.box("met4", sx - MIM_STRIP / 2, TRACK_VOUT, sx + MIM_STRIP / 2, CAP_Y + 1.0)
    d.hwire("met4", landing, strips[-1], TRACK_VOUT, 0.6)
    via_stack(d, landing, TRACK_VOUT, 2, 4)
    d.hwire("met2", column_x(2), landing, TRACK_VOUT, W_LINE)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def build():
    d = Drawing("fbdiv")
    left, right = draw_divider(d)
    draw_feed_forward(d)

    # labels
    x = column_x(5)
    d.label("met2", "VOUT", x, TRACK_VOUT, pin=(x - 0.5, TRACK_VOUT - 0.15, x + 0.5, TRACK_VOUT + 0.15))
    d.label("met2", "FB", x, TRACK_FB, pin=(x - 0.5, TRACK_FB - 0.15, x + 0.5, TRACK_FB + 0.15))
    d.label("met2", "VSS", x, TRACK_VSS, pin=(x - 0.5, TRACK_VSS - 0.15, x + 0.5, TRACK_VSS + 0.15))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "fbdiv", "Write the feedback divider's layout as GDS.")
