# fbdiv layout: the drawn feedback divider

## 1. Unit resistor

Magic's xhrpoly, the drawn res_high_po, takes only the widths 0.35, 0.69, 1.41, 2.85 and
5.73 um, so the schematic's w=2 l=27 unit cannot be drawn. The unit was first drawn as
w=2.85 l=38.475, the same 13.5 squares at twice the area, and is now w=2.85 l=34 (section 4). The ratio stays exactly 5/9, because all nine units are
equal. The two candidates are compared below (tt, 27 C, generic res_high_po model).

| unit | squares | area | resistance | body mismatch, one sigma |
|---|---|---|---|---|
| w=2 l=27 (before) | 13.5 | 54.0 um2 | 4480 Ohm | 0.48% |
| w=1.41 l=19.035 | 13.5 | 26.8 um2 | not drawn | 0.69% |
| w=2.85 l=38.475 (now) | 13.5 | 109.7 um2 | 4422 Ohm | 0.34% |

The mismatch column is the kit's body term, 0.0355 / sqrt(w l). w=1.41 would halve the area,
so 2.85 is the narrowest drawable width that keeps it. Magic extracts the units as
sky130_fd_pr__res_high_po_2p85, whose model gives 4527 Ohm a unit. The bleed at 1.2 V is 29.45 uA
at tt on the extracted cell (26.3 uA at slow, 33.6 uA at fast), against 29.76 uA for the
earlier units in the schematic.

## 2. Floorplan

layout/fbdiv.py draws the cell into build/gds/fbdiv.gds. The cell is 74.64 x 45.26 um
(3,378 um2), with its origin at the lower left corner.

The eleven units stand as vertical columns at a pitch of 4.05 um. Columns 0 and 10 are dummies
with both heads on VSS. R2 takes the odd columns 1, 3, 5, 7 and 9, and R1 the even columns 2, 4,
6 and 8, so both strings have their centroid on column 5 and every active unit has a neighbour
on each side. The strings run up and down the columns in turn. Their joins are met1 drops
from the heads to met2 tracks above and below the array, and no join crosses another unit's head
on met1. A p-tap strip on each side carries VSS, and the two are joined by a met2 track
along the top.

The 24 x 24 um feed-forward MIM stands to the right. Its bottom plate (FB) reaches down to the
FB track through a via2. Its top plate (VOUT) is taken by three met4 strips to a met4 bar under
the array, and the bar lands on the VOUT track through a via stack whose met3 pad stands 1.73 um from capm
(capm.11 needs 1.34 um).

The ports are listed in the table below.

| port | layer | place |
|---|---|---|
| VOUT | met2 | lowest track, from column 2 to the MIM's top plate |
| FB | met2 | track from column 1 to column 8 and the MIM's bottom plate |
| VSS | met2 | track along the top, both tap strips |

## 3. Extraction and ratio row

LVS matches the nine units and the MIM, and the two dummies drop out. The wiring adds 59.7 fF.
The bench benches/fbdiv_ratio.sp holds VOUT at 1.2 V and prints the error that the ratio sets on
VOUT, 1.2 V * (5/9 / (FB/VOUT) - 1). The row ratio_error takes 30 fixed-seed mismatch samples at
every corner and bounds the mean plus or minus three sigma to 5 mV, half a trim step. Its figures
are listed below.

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma | bleed, sample 1 |
|---|---|---|---|---|---|
| tt | 0.073 mV | 1.006 mV | -2.95 mV | 3.09 mV | 33.2 uA |
| slow | 0.073 mV | 1.007 mV | -2.95 mV | 3.09 mV | 29.7 uA |
| fast | 0.073 mV | 1.007 mV | -2.95 mV | 3.09 mV | 37.9 uA |

## 4. Unit length and the loop's margin at no load

With every block drawn and extracted, the stability bench at fast gave 43.7 degrees of phase
margin at 0 mA with the 38.475 um units (29.5 uA of bleed at tt), under the 45 degrees aimed at
there (notes/no-load-margin.md). The wider pass device and the wiring of the drawn blocks took
about 1.5 degrees. Scratch copies at fast gave 44.9 degrees with 36 um units, 44.8 degrees with
Cc's twin at 28 um, and 46.0 degrees with 34 um units, which were kept. The bleed rises by 3.8 uA
at tt, and the ratio's spread by 7%.

## Design failures

**Contacts of a tap strip at uneven spacing.** The first drawing failed mcon.2 (188 places in
Magic) and ct.1_b and ct.2 in KLayout, along both tap strips. The strip's middle fell on half the
0.005 um grid, so the contact centres did too, and rounding put some neighbours 0.185 um apart
and merged others. Fix: the strip's length is a whole number of 10 nm, so that its middle lies
on the grid for any unit length.
