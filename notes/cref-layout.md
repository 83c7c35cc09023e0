# cref layout: the drawn reference hold capacitor

## 1. Floorplan

layout/cref.py draws the cell with gdstk into build/gds/cref.gds (`make layout`). The twelve
cap_mim_m3_1 units of cells/cref.spice, 31 x 31 um each, stand in an array of four columns and
three rows with 2 um between their capm edges. The cell's area is 13,205 um2 (signoff's figure),
with its origin at the lower left corner.

The units share one met3 bottom plate (VSS), which also covers a substrate tap strip along the
bottom edge. Stacked vias every 8 um tie the tap to the plate, so VSS is the cell's only ground
and the substrate under the array sits on it. Each unit is drawn by kit.mim(), which contacts
its top plate with four met4 strips and a via3 every 2 um rather than a met4 sheet (see
notes/vref-layout.md). The strips of each column run on over the gaps between the rows to a
1 um met4 bus (VREF) above the array, clear of the bottom plate.

The ports are listed in the table below.

| port | layer | place |
|---|---|---|
| VREF | met4 | bus along the top edge, all top plates |
| VSS | met3 | bottom plate, pin over the tap strip |

## 2. Extraction

Magic extracts the twelve units as twelve devices of w = l = 31, and LVS matches them with the
schematic. At 30 x 30 um the wiring added 300.8 fF from VREF to VSS, almost all of it met4
strip over the bottom plate.

## 3. Capacitance row

The bench benches/cref_cap.sp drives an AC current into VREF (held at 0.67 V through 1 GOhm)
and takes the capacitance from the admittance at 10 kHz. Its figures on the extracted cell
(`signoff run signoff/cref.toml`) are listed below.

| corner | MIM corner | 30 x 30 um units | 31 x 31 um units |
|---|---|---|---|
| tt | typical | 22.12 pF | 23.60 pF |
| slow | cap high | 24.78 pF | 26.44 pF |
| fast | cap low | 19.60 pF | 20.91 pF |

The row hold_capacitance (at least 20 pF) is met at every corner with the 31 x 31 um units.

## Design failures

**Capacitance under 20 pF at the low MIM corner.** The kit's low corner takes 11.6% off each
unit, so twelve units of 30 x 30 um gave 19.3 pF of MIM and 19.6 pF with the wiring. Fix: each
unit is 31 x 31 um (6.8% more), which gives 20.9 pF at fast and keeps the 4 x 3 array. The
reference's time constant on VREF rises by the same 7%.

**The row needs a reason for the unused supply.** The first run of the bench stopped because
the deck never uses {vdd}, which the corners set. The cell has no supply, and the row now says
so in its reason.
