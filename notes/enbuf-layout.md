# enbuf layout: the drawn enable buffer

## 1. Floorplan

layout/enbuf.py draws the two inverters of cells/enbuf.spice with gdstk into
build/gds/enbuf.gds (`make layout`). The cell is 4.90 x 6.99 um (34.3 um2) with its origin at
the lower left corner. Every device keeps its schematic size.

The NMOS sit on a common top edge and the PMOS on a common bottom edge 0.9 um above it, so
each inverter's gate runs straight through the gap. The gate pad sits in that gap 0.4 um above
the NMOS, which keeps its li 0.17 um from the drain and source strips of a 0.15 um gate. Both
drains of an inverter are joined on met2, because a met1 line beside a 0.15 um gate would run
into its pad. ENBI comes down to met1 between the two stages to reach the second gate, clear
of ENI's met2. The substrate tap and VSS rail run along the bottom, and the n-well tap and VDD
rail along the top.

The ports are labelled in the top cell as listed below (positions in the cell's own um).

| port | layer | at |
|---|---|---|
| EN | met1 (first gate pad) | 1.03, 3.49 |
| ENBI | met2 | 1.27, 3.34 |
| ENI | met2 | 3.27, 2.59 |
| VDD | met1 rail | 4.35, 6.59 |
| VSS | met1 rail | 4.35, 0.34 |

## 2. Delay row

The bench benches/enbuf_delay.sp drives EN from the bench's two-inverter driver with 1 ns
edges and measures EN to ENI at 50% of VDD on both edges. ENI carries 15 fF of wire and the
same devices whose gates it drives in the top level: xoffp, xreset and xken of bias, xhib and
xhmr of ea, and xpu of passfet. ENBI carries 15 fF and the same devices on it in those blocks:
xoffn of bias, the five holds and the W=0.8 kick dummy of ea (channel on ENBI, gate on a 0.67 V
source for VREF), and xpd of passfet. Over a full swing at tt the devices add 8.0 fF to ENI and
15.7 fF to ENBI. The limit is 20 ns, the 0.02 us of the 5 us wake that is given to the enable
path.

The extracted cell gives the delays below (`signoff sim signoff/enbuf.toml enbuf_delay` at each
corner).

| corner | rising | falling | row figure |
|---|---|---|---|
| tt | 0.69 ns | 0.31 ns | 0.69 ns |
| slow | 1.02 ns | 0.49 ns | 1.02 ns |
| fast | 0.55 ns | 0.25 ns | 0.55 ns |

The rising edge is the slower one, because xp2 is 0.5 um long for its power-down leakage.
Magic extracts 5.0 fF of wiring in the cell.

## 3. Design failures met while drawing

**Poly notch at the second gate.** The gate line first ran 0.15 um wide from the NMOS up to
xp2's 0.5 um gate. Between the pad and xp2's wider poly this left a notch of 0.205 um (poly.2,
0.21 um). Fix: the line takes the PMOS gate's own width from the pad up.

**Bench source on VREF.** The amplifier's dummy has its channel on ENBI and its gate on VREF.
A 0.67 V source for that gate failed to converge at abstol = 1e-17 at tt with the dummy at
W=0.6, so the gate was put on VSS. Once the dummy is at the amplifier's W=0.8, the gate on VSS
stops the tt run at its last time point (50 ns), and the 0.67 V source converges at every
corner. Fix: the gate is on the 0.67 V source. The gate on VSS read 1.08 / 0.58 ns at slow /
fast, 0.02 to 0.06 ns longer than the gate on VREF.

**Initial time point at slow.** With a 2 ps print step the slow corner stopped at its first time
point (trouble with the EN source's branch). Fix: `tran 10p 50n 0 5p`, a 5 ps step cap.
