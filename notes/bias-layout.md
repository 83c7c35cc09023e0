# bias layout: the drawn beta-multiplier bias cell

## 1. Floorplan

layout/bias.py draws cells/bias.spice with gdstk into build/gds/bias.gds (`make layout`). The
cell is 52.89 x 23.66 um (1251 um2) with its origin at the lower left corner. Every device
keeps its schematic size, and the resistor is the schematic's three straight segments of 45.7 um.

The matched NMOS stand as one row of nine vertical units (W = 2 um, L = 4 um, pitch 3 um):

    dummy  xo1  xm2a  xm2b  xm1  xm2c  xm2d  xo2  dummy

xm1 is in the centre of the four xm2 units, and xo1 and xo2 sit at equal distance on either side,
so the K = 4 pair and the output sinks share xm1's centroid. The dummies have gate, source and
drain on VSS. The gates are joined by a met1 bus across the middle of the row, sources go down
(VSS on met1, RTOP to a met2 line) and drains go up to three met2 lines (IB, NBIAS, PBIAS).
xsense, another unit of the same size, stands beside the row.

The PMOS mirror sits above the lines in one diffusion of four 4 um fingers in the order
xm3 xm4 xm4 xm3, with VDD shared between them and a dummy at each end. Its four gates are
joined by a poly bar under the diffusion, contacted under xm4's drain, which makes xm4 the
diode. xoffp and xreset share one diffusion with their VDD source in the middle, in the same
n-well. xkick (L = 8 um), xken and xoffn share one diffusion to the right of xsense
(PBIAS, KSRC, VSS, NBIAS).

The degeneration resistor lies under the row as three horizontal segments of 45.7 um, the
schematic's three devices, joined on met1 at alternate ends (RTOP at the lower left, VSS at the upper right).
The 8 x 8 um MIM sits at the right edge with its bottom plate (met3) on VDD and its top plate
on KICK through one met4 strip, as in vref's hold capacitor. KICK and ENI are routed on met3.

The KICK hold pair (xhold1 and xhold2, 0.42 / 20 um each) is one horizontal diffusion of
40.9 um just above the VDD rail, with KICK contacted at the left end, VDD at the right end and
node HOLD as the uncontacted 0.3 um of diffusion between the two gates. The gates are joined by
a poly bridge over HOLD and contacted once on xhold2. ENBI reaches that contact from xoffn's
pad on a met1 line that passes 0.14 um from NBIAS's via, then on met2 across the VDD rail. The
KICK end goes up to met3 and joins xreset's drain. The n-well and the VDD tap under the rail
are extended to the right end of the pair. The pair adds 1.03 um to the cell's height and no
width, and every port stays where it was.

The ports are labelled in the top cell as listed below (positions in the cell's own um).

| port | layer | at |
|---|---|---|
| IB | met2 | 0.55, 14.24 |
| ENI | met3 | 24.21, 8.14 |
| ENBI | met1 (xoffn's gate pad) | 41.65, 10.33 |
| VDD | met1 rail | 48.85, 22.19 |
| VSS | met1 rail | 0.55, 6.64 |

## 2. Output current row

The bench benches/bias_current.sp sinks IB from a copy of the amplifier's mirror input (xpb of
cells/ea.spice, pfet_01v8 8/2 with its n-well on VDD), so IB finds the level it has in the
macro at every corner. It reads IB as the mean over 19-20 us in two runs. In the first, VDD
ramps from 0 V in 10 us with ENI following it. In the second, VDD is up and ENI rises at 1 us
from power-down. Both values are judged, and a run that ends in the zero-current state reads
near 0 uA. With xken's gate tied off (no kick), the schematic read 0.89 pA and 0.14 pA and the
row failed, so a dead start-up cannot pass.

The window is 1.56 to 2.8 uA, 0.78 to 1.4 of the 2 uA design current. The schematic of one
140 um resistor gave 1.57 to 2.68 uA over slow and fast, the spread with which the loop's rows
were met.

The results of `signoff sim signoff/bias.toml bias_current` at each corner, extracted and on
the schematic, are listed below (DC values agree to four digits, since the extraction adds
only capacitance). The VDD current and the start time are those of the extraction with the
KICK hold pair drawn (signoff/bias.toml on 79b758e), which left IB unchanged.

| corner | IB, schematic | IB, extracted | IB level | VDD current | start after ENI | power-down |
|---|---|---|---|---|---|---|
| tt | 2.023 uA | 2.023 uA | 0.684 V | 2.29 uA | 0.074 us | 0.9 pA |
| slow | 1.578 uA | 1.578 uA | 0.449 V | 1.75 uA | 0.113 us | 0.1 pA |
| fast | 2.745 uA | 2.745 uA | 0.885 V | 3.12 uA | 0.062 us | 14.3 pA |

These are the currents that bench bias_start reads in the macro. The bench first held IB at a
fixed 0.5 V, which read 2.003 / 1.583 / 2.699 uA at tt / slow / fast. The sink's output
conductance accounts for the difference, most of it at fast, where IB sits 0.39 V higher.

Both runs give the same IB to five digits. The cell draws about 4.3 uA at tt with IB included,
within the 8 uA budget, of which 0.27 uA is the KICK hold current (0.15 uA at slow, 0.41 uA at
fast). On the ramp IB reaches half its final value at 5.6 to 7.3 us, when VDD
is near 1.1 V.

Magic extracts 79.6 fF of wiring. The nets carry 17.3 fF (NBIAS), 11.3 fF (PBIAS), 11.3 fF
(ENBI), 10.2 fF (KICK, next to the 0.15 pF MIM) and 5.1 fF (RTOP). The hold pair's gates add
16.8 um2 of gate area to ENBI, far more than its wiring.

## 3. Design failures met while drawing

**Resistor heads.** The resistor was first drawn as seven segments of 20 um. LVS merged them
into the schematic's 140 um, but the kit's model gives every segment its own head resistance
(about 0.41 kOhm) and 0.247 um of extra length, so the drawn resistor was 4.6% above the
schematic's single device. IB fell by 6% (1.87 against 1.99 uA at tt, 1.48 against 1.57 uA at
slow). Three segments of 46.67 um still left a 2% drop (1.541 uA at slow). Fix: the schematic
holds the same three devices, 45.7 um each (137.1 um in all), which gives 1.583 / 2.003 /
2.699 uA at slow / tt / fast from the extraction, the single 140 um device's current. A single
140 um segment would make the cell about 145 um wide.

**Met1 beside the switches' VDD strip.** The via that takes ENI up from xoffp's gate pad came
0.135 um from the shared VDD strip between the two gates, and the NBIAS line from xoffn's drain
came 0.115 um from the ENBI pad (met1.2, 0.14 um). Fix: ENI leaves 0.6 um above the pad with
its via 0.1 um to the left, and the NBIAS line is 0.23 um wide.

**MIM strip short of the vias.** The met4 strip of the top plate was first drawn from the KICK
via only to the edge of capm, and the via3s inside had no met4 (m4.3). Fix: the strip runs over
the whole capm.
