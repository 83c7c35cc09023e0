# ea layout: the drawn error amplifier

## Floorplan

layout/ea.py draws the subcircuit `ea` of cells/ea.spice into build/gds/ea.gds (`make layout`).
It reads every size from the schematic, and `check_sizes()` stops the script where a size no
longer fits the floorplan (finger counts, equal halves, square MIMs, xrt's width). Shapes come
from layout/kit.py; the precision resistor (`hrpoly`) and the MIM with strip top plate (`mim`)
were added at its end for this block. The cell is 90.19 x 72.22 um (6513 um2), origin at the
lower left corner.

Left to right: the tail's delay resistor and four met3 spines (ENBI, ENI, VSS, VDD), the
device column (about 35 um wide), a channel with the NMOS holds and three met3 trunks (TAIL,
BN, BC), then the capacitor column. The device column, bottom to top:

- Lower n-well: the bias mirror in two rows of finger pairs about their drains, row 1
  dummy T N B N T dummy and row 2 dummy N T C T N dummy (T xpt, N xpn, B xpb, C xpc), so the
  tail and the sink bias share one centroid; the tap between the rows carries VDD. Above them
  the input pair, one row of 8 fingers AA BB BB AA (A xinp on FB, B xinn on VREF), common
  centroid, with a dummy of the same finger on its own diffusion at each end (every terminal
  on VDD). The pair and its dummies are lvt, under one lvtn mark. The kick dummy xdum sits left
  of the pair on the VREF line.
- NMOS: the sink bias diode xnb (dummy B B dummy, dummies on VSS), the folding sinks in 2D
  common centroid (row 1 [FOLDP] P [VSS] N [FOLDN], row 2 [FOLDN] N [VSS] P [FOLDP]) with a
  dummy on its own diffusion at both ends of both rows, a VSS tap between the rows; above them
  the cascodes either side of the centre (xncp left, xncn right) and the cascode bias diode xnc.
  The diode's gate line is shared with the sinks' lower gate line.
- Upper n-well: the load mirror in 2D common centroid, row 1 dummy A A B B dummy, row 2 dummy
  B B A A dummy (A xplm on MIR, B xplo on GATE), shared-diffusion dummies on VDD, tap between
  the rows. xhmr stands at its left.

The five NMOS holds (xhtl, xhbn, xhfn, xhfp, xhbc) stand in the channel right of the NMOS, one
above the other, each crossed by a single vertical poly line that is their common gate (ENBI).
The poly line crosses the met1 and met2 lines of the channel, which a metal ENBI line could not.
xhib stands left of the bias rows.

Capacitors: Cb (32 x 32, FOLDP / VSS) at the bottom of the capacitor column and Cc (37.5 x 37.5,
FOLDN / VOUT) above it; Cd (12 x 12, GATE / VOUT) sits beside Cc over the load mirror's right
corner, on Cc's bottom plate (one met3 plate, VOUT). The tail's capacitor xct (16 x 16, IBT /
VDD) lies over the left half of the bias rows, its bottom plate on VDD. Every top plate is
contacted by met4 strips (8 um pitch, via3 every 2 um) joined by one met4 bar, as in vref.

Pins: VDD, VSS, ENI, ENBI and GATE on met3 at the top edge, FB and VREF on met1 at the left
edge, IB on met2 at the bottom edge, VOUT on met3 (Cc's plate) at the right edge.

## xrt: width changed

The schematic had `res_high_po w=0.5 l=150`, which Magic cannot draw: its xhrpoly widths are
0.35, 0.69, 1.41, 2.85 and 5.73 um. cells/ea.spice now has `w=0.69 l=213`, the same resistance
from the kit's model: 100.84 kOhm against 100.81 at tt, 111.6 against 110.8 at slow, 89.4
against 90.0 at fast (signoff sim of both sizes side by side). It is drawn as four segments of
l=53.25 in series, standing up the left edge with both ends at the bottom (IB and IBT); Magic
extracts four `res_high_po_0p69 l=53.25` and LVS merges them to l=213. Each segment has its
own heads, so the extracted resistor is 102.5 / 113.3 / 90.9 kOhm at tt / slow / fast, 1.6%
above the schematic's single segment (the kit's head term), well inside its own corner spread.

## High-frequency nodes

FOLDP and FOLDN each rise on one met3 trunk from the pair to the cascodes' sources, placed
mirror-wise 1.97 um either side of the centre, with via2 on the sinks' lines; each trunk is
about 20 um long. The pair's drains are joined by met2 lines just above the row, not over it,
so neither fold line crosses the other input's gates: VREF to FOLDP fell from 0.91 fF to 0.25 fF
when the lines moved there. A met4 line runs from each trunk to its capacitor's bar (Cb for
FOLDP, Cc for FOLDN). GATE rises on one met3 riser from xncn's drains through both load-mirror
rows to the top edge, and a met4 line of 7 um reaches Cd. FB and VREF leave the pair's gate
lines below the row towards the left edge; the bias rows' IBT line was moved 1.6 um from the FB
line (FB to IBT 1.77 fF to 0.74 fF).

Wiring capacitance of the extraction (`signoff extract signoff/ea.toml ea`, Cw elements summed):

| net | total | largest parts |
|---|---|---|
| FOLDN | 57.1 fF | VOUT 38.7 (see below), VSS 7.6, BN 3.4, VREF 2.4, FOLDP 1.8, TAIL 1.2, GATE 0.8 |
| FOLDP | 46.4 fF | VSS 34.2 (see below), BN 3.5, FB 2.4, FOLDN 1.8, VDD 1.6, TAIL 1.4, VREF 0.25 |
| GATE | 16.1 fF | MIR 6.0, VOUT 5.6, VDD 1.7, VSS 1.5, FOLDN 0.8 |
| VREF | 12.3 fF | FB 3.0, TAIL 2.8, VDD 2.6, FOLDN 2.4, ENBI 0.4, FOLDP 0.25 |
| FB | 12.9 fF | VDD 3.1, VREF 3.0, TAIL 2.7, FOLDP 2.4, IBT 0.7 |

VREF and FB meet GATE nowhere. Their coupling to the fold nodes is that of each half's own gate
to its own drain strips (VREF-FOLDN 2.44, FB-FOLDP 2.40 fF). FOLDN-VOUT and FOLDP-VSS are
mostly Magic's met4 over the bottom plate, which it counts even where capm lies between (the
vref notes met the same): 38.7 fF on Cc's 2.81 pF (1.4%) and 34.2 fF on Cb's 2.05 pF (1.7%).
Strips at 4 um pitch gave 62 and 55 fF; 8 um gives the numbers above.

## The row: input offset

benches/ea_offset.sp closes the amplifier in a unity-feedback DC loop around a bench-only
pass PMOS (the passfet's w=660 l=0.19), FB on VOUT, VREF = 0.67 V, IB = 2 uA ideal, 1 mA
load, and prints offset_mv = FB - VREF (also gate_v and supply_ua for reading). ngspice's
transient fallback for the operating point is turned off (optran with step 0), and a failed
op sets sim_status, on which the deck prints no figure; tried with the op forced to fail
(itl1=3, no stepping): "no operating point", and signoff voided the run.

The row takes 60 fixed-seed samples at tt, slow and fast and holds mean -/+ 3 sigma within
-/+8 mV (the reasons are in its about). `signoff run signoff/ea.toml`, drawn and extracted, with
the bench's pass device at w=620 (w=660 moved each figure below by less than 0.01 mV):

| corner | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| tt | -0.17 mV | 1.98 mV | -6.12 mV | 5.78 mV |
| slow | -0.16 mV | 2.01 mV | -6.17 mV | 5.85 mV |
| fast | -0.02 mV | 1.97 mV | -5.93 mV | 5.90 mV |

Without mismatch the offset is 0.18 / 0.19 / 0.33 mV at tt / slow / fast, the same on the
schematic and the extraction, and the amplifier draws 27.6 uA (IB included). With 100 samples
at tt the extraction gave 1.89 mV sigma and the schematic 2.10 mV; the extraction draws each
finger apart, and the difference is within the estimate's spread (7% at 100 samples).

## Design failures met while drawing

**Notch on met2 buses.** A via2 beside a via1 on a 0.3 um met2 bus left their pads 0.01 um
apart above and below the bus (met2.2). Buses are now 0.37 um, the width of a via2's pad.

**Gate lines that reached short.** LVS found one pfet too many and FB short of one gate: the
joins to the bias rows' IBT line and the pair's FB line ended at the first gate of another row.
Each join now runs to the first gate of its own net in its own row.

**Cd beside Cc on one plate.** Two capm 0.84 um apart on one met3 plate passed Magic but not
the kit's KLayout deck (capm.2b, 1.2 um between bottom plates, counted from each capm); they
are 1.6 um apart.

**via3 on a trunk.** A via3 on a 0.3 um met3 trunk lacks met3 enclosure (via3.4, 0.06 um);
each via3 has its own 0.5 um met3 pad.

**met4 line short of the first strip.** A met4 line that stopped 0.15 um before a capacitor's
first strip broke met4.2; the lines now run on to the middle of the capacitor's bar.

## Open points

- The macro's configuration (signoff/orrtrimwake.toml) still simulates the schematic of `ea`
  with its estimated wire loads; giving it this layout is the next step.
- layout/ea.py reads cells/ea.spice, but the Makefile rebuilds build/gds/ea.gds only when
  layout/ea.py or layout/kit.py change (`build/gds/ea.gds: cells/ea.spice` would add it).
- No LEF; the pins sit on the edges named above.
- The extraction holds no junction to the n-wells beyond Magic's, and the MIM strips'
  capacitance to the bottom plates is Magic's, as above.

## Enable kick once drawn

The sign-off run on 3e26ec4, with every block extracted, printed a VREF kick after enable of
+0.40 / +0.37 / +0.52 mV at tt / slow / fast (bench wake), against the schematic's -0.20 /
+0.17 / -0.35 mV and the plan's 0.5 mV. The drawn pair's gate-to-drain wiring (2.4 fF from
VREF to FOLDN) adds to the input's settled charge, which the kick dummy has to cancel. Scratch
copies gave +0.34 / +0.35 / -0.47 mV with the dummy at W=0.8, and +0.34 / +0.33 / -0.57 mV
at W=1. Fix: the dummy is W=0.8.
