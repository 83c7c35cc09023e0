#!/usr/bin/env python3
# ==============================================================================
# cref.py  drawn reference hold capacitor, written as GDS
# ==============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from kit import MIM_ENC, MIM_STRIP, Drawing, mim, tap, run  # noqa: E402

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
UNIT = 31.0                 # capm side, as in cells/cref.spice
COLUMNS, ROWS = 4, 3
GAP = 2.0                   # capm to capm
PITCH = UNIT + GAP
BUS_Y = ROWS * PITCH - GAP + 1.5    # VREF bus, clear of the bottom plate
BUS_W = 1.0
TAP_Y = -1.2                # substrate tap under the array
TAP_W = 0.41
TAP_STEP = 8.0              # tap to bottom plate vias


def build():
    d = Drawing("cref")

    # units, top plates on met4 strips running up to the VREF bus
    width = COLUMNS * PITCH - GAP
    for column in range(COLUMNS):
        x = column * PITCH
        for row in range(ROWS):
            xs = mim(d, x, row * PITCH, UNIT, UNIT)
        for sx in xs:
            d.box("met4", sx - MIM_STRIP / 2, 0.7, sx + MIM_STRIP / 2, BUS_Y)
    d.hwire("met4", 0.0, width, BUS_Y, BUS_W)

    # one bottom plate (VSS) under the whole array, down over the substrate tap
    top = ROWS * PITCH - GAP
    d.box("met3", -MIM_ENC, TAP_Y - 0.6, width + MIM_ENC, top + MIM_ENC)
    strip = tap(d, "psdm", 0.0, TAP_Y - TAP_W / 2, width, TAP_Y + TAP_W / 2)
    d.box("met1", strip[0], strip[1] - 0.1, strip[2], strip[3] + 0.1)
    d.box("met2", strip[0], TAP_Y - 0.25, strip[2], TAP_Y + 0.25)
    for k in range(int(width / TAP_STEP) + 1):
        x = 1.0 + k * (width - 2.0) / int(width / TAP_STEP)
        d.via1(x, TAP_Y)
        d.via2(x, TAP_Y)

    # labels
    d.label("met4", "VREF", width / 2, BUS_Y,
            pin=(width / 2 - 0.5, BUS_Y - BUS_W / 2, width / 2 + 0.5, BUS_Y + BUS_W / 2))
    d.label("met3", "VSS", width / 2, TAP_Y, pin=(width / 2 - 0.5, TAP_Y - 0.5, width / 2 + 0.5, TAP_Y + 0.3))
    d.move_to_origin()
    return d


if __name__ == "__main__":
    run(build, "cref", "Write the reference hold capacitor's layout as GDS.")
