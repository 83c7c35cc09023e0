# vref layout: the drawn reference core

## Floorplan

layout/vref.py draws the cell with gdstk into build/gds/vref.gds (`make layout`), taking every
device size from cells/vref_netlist.py. The cell is 75.09 x 75.60 um with its origin at the
lower left corner. layout/plot.py draws doc/vref_layout.png from the GDS.

The matched devices share one band along the bottom edge, mirrored about the centre of M2.
M2 sits in the middle in its own p-well over deep n-well, as a row of 12 fingers of 7 um with a
dummy finger on its own diffusion at each end. The four M3 segments stand as columns beside
the deep n-well, xm3_0 and xm3_2 on the left and xm3_1 and xm3_3 mirrored on the right, so the
two segments at each position are neighbours in the stack. Each side has a dummy column at both
ends of its pair. The native chain is six columns of 12 segments, three on each side, taken in the
order L1 R1 L2 R2 L3 R3 from VDD to VREF, so each column has its mirror image next in the
chain. Every chain column has a dummy segment on its own diffusion at both ends. Crossings
between the two sides run on met3 above and below the band.

Above the band, the ladder stands in two staggered columns of eight PMOS, each in its own
n-well, with a dummy at both ends of each column. The tree follows to its right in four
columns, one for each level, and each row of a level sits at the midpoint of the two rows that
feed it. The tree's PMOS of a column share an n-well on VREF. One HV marker (75/20) covers
the four columns and reaches 0.18 um beyond the ends of their substrate taps, the kit's least
enclosure of diffusion or tap by that marker (hvdifftap.22). The 40 x 40 um hold capacitor
covers the tree, and its bottom plate (VSS) is widened over the ladder. The trim inverters sit
in a row along the top edge, two above each tree column, with the TRIM pins above them. VDD
runs down the left edge, with a VSS line between it and the ladder.

Every dummy is dropped by LVS. The dummies of the chain, M3 and the ladder are on VSS. M2's
dummies are on PW (gate, source, drain and body), for the reason given below.

## Design failures met while drawing

**Tap ring corners.** The PW tap ring was first drawn as four strips, each with its own li
strip over its contacts. At the corners the li strips came within 0.155 um of each other
(li.3, 0.17 um). Fix: one li loop over the whole ring.

**Lost p+ implant over part of the ring.** Magic then reported two P-tap contacts narrower than
0.17 um on the left side of the ring, and no error on the right. The script closes small gaps
in the implants and markers by growing and shrinking them. gdstk writes a ring as one polygon
with a zero-width cut to its hole, and shrinking that polygon opened the cut to 0.38 um, so
psdm was missing over part of the ring. Fix: the union of the grown rectangles is shrunk
instead, and every marker layer is written as plain rectangles, never as a polygon with a hole.

**Dummy gates must join the shorted net.** On a scratch cell, a native dummy with source and
drain on VSS and an unconnected gate stayed in the layout netlist (3 natives against 2). Every
dummy's gate is tied to the same net as its source and drain.

**M2's dummies on VREF put a false junction into PW.** For a device whose source and drain are
the same net, Magic gives the source the whole n+ area of that net. With M2's dummies on VREF,
the left dummy (body PW) got as = 61.7 um2 and ps = 340 um, which includes the 39.7 um2 of
n-taps in the deep n-well's ring. The extraction then held a junction from VREF into PW that the
silicon does not have. At tt, 27 C, code 8 it raised PW by 7.6 mV and lowered VREF by 1.4 mV
against the schematic. Fix: the dummies sit on PW, so the lumped area is a junction at zero
bias. VSS was not an option, because n+ on VSS in the p-well would be forward biased by PW.

**HV marker short of the tree's taps.** The HV marker over the tree ran 0.1 um past the ends
of the columns' substrate taps, against the kit's 0.18 um (hvdifftap.22); the kit's
sky130A_mr.drc, which signoff runs, has no such rule, so only the kit's sky130A.lydrc with its
front-end rules on showed it (8 places). Fix: the marker is drawn from the taps' ends plus
HVI_ENC (layout/kit.py), 0.18 um.

**MIM top plate as a sheet.** With met4 covering the whole capm, Magic counted the met4 to met3
overlap (84 aF/um2) as wiring capacitance from PW to VSS, 134 fF on top of the capacitor, though
capm lies between the two. Fix: the top plate is contacted by five met4 strips with via3 every
2 um, and PW to VSS fell from 147 fF to 46 fF.

## Extraction

`signoff run signoff/vref.toml --only drc,lvs,pex` passes (Magic's full rules, the kit's KLayout
deck sky130A_mr.drc, LVS, extraction; the HV marker's enclosure is not among that deck's rules,
see datasheet section 14), and `signoff extract signoff/vref.toml vref` writes
build/extracted/vref.spice. The wiring capacitance of the two probed inner nets is listed below,
summed from that netlist.

| net | to VREF | to VSS | between PW and VMID | to VDD | to the rest | total |
|---|---|---|---|---|---|---|
| PW | 55.3 fF | 46.3 fF | 4.0 fF | 0.19 fF | 1.6 fF | 107.4 fF |
| VMID | 12.4 fF | 13.7 fF | 4.0 fF | 0.19 fF | 1.0 fF | 31.3 fF |

PW also carries the 40 x 40 um cap_mim_m3_1 (about 3.2 pF) as a device. VMID meets VDD only
at xkick, whose gate is on VDD by design. No coupling of a tap or level node to VDD,
a TRIM pin or an inverter output exceeds 0.55 fF; those are the tree's tracks crossing its
own gate lines at right angles.

Magic extracts no junction diode, so the p-well to deep n-well junction appears as a plain
capacitor between PW and VREF, the deep n-well's net. Its area term is Magic's 0.12 fF/um2 over
the p-well inside the ring (35.5 x 9.05 um, 321 um2), which gives 38.6 fF. The rest of the
55.3 fF between PW and VREF is M2's gate poly, VREF bus and drain strips over the well and the
wiring between the two nets. The earlier estimate in the schematic was 153 fF for a 390 um2
well, from the kit's pw2dn card (0.287 fF/um2 at zero bias, plus the sidewall). The extraction
therefore carries about a third of the kit's junction capacitance per unit area. The benches
will see less coupling from VREF into PW than the silicon has, which is optimistic for a
rising supply or power-on, and the junction's leakage is in neither netlist. The deep n-well
to substrate junction is likewise a capacitor, 52.9 fF from VREF to VSS for 441 um2.

## Checks against the schematic

Scratch decks (kept out of the project) ran the cell with Cref and the amplifier's input gate
on VREF, once with cells/vref.spice and once with the extraction, at gmin = abstol = 1e-16.
The results are listed below.

| run | schematic | extracted |
|---|---|---|
| VREF at codes 0, 8, 15 (tt, 27 C, 1.8 V) | 625.29, 670.49, 704.65 mV | 625.30, 670.48, 704.67 mV |
| PW at code 8 (tt) | 198.66 mV | 198.82 mV |
| least VMID - PW, 1.95 -> 1.6 V in 1 us, code 0, tt | 21.1 mV | 22.1 mV |
| the same at slow (ss, 0 C) | 16.8 mV | 18.2 mV |
| least margin, power-on in 10 us, code 0, tt | 1.04 mV | 1.27 mV |
| the same at slow, 10 s | 0.59 mV | 0.80 mV |

The vref_body bench itself was not run on the extraction.
