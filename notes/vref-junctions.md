# vref fourth cut: M2's body kept below its source and drain

## Failures

Three failures of the third cut had one family of causes, couplings into M2's p-well (PW)
and into VMID that the stack's picoampere currents cannot undo in time.

| case | third cut (ss, 0 C) | cause |
|---|---|---|
| VREF against VDD, code 8, 1.6 -> 1.95 V | -8.7 mV | GIDL of the 15 off tree PMOS, gates at VDD, from their wells on VMID into the taps: 1.1 fA each at 1.6 V, 8 fA at 1.95 V, against a ladder of tens of fA |
| falling step 1.95 -> 1.6 V in 1 us, code 0 | VMID - PW down to -27.6 mV, VMID moved 128 mV | the same PMOS gates coupling the step into their wells on VMID |
| power-on, VDD 0 -> 1.6 V in 10 us, code 0 | VREF - PW -265 mV at 10 us, VMID - PW -92 mV near 0.1 s | the tree's gates coupling into VMID and PW while VREF sits at 0 on 22 pF, then PW dragged up with VREF through the deep n-well and the hold capacitor on VMID |

## Runs

Scratch decks held the cell with Cref and a 6/1 pfet_01v8 gate on VREF (as benches/vref_dc.sp)
at ss, 0 C, with the header that signoff writes for the slow corner. The power-on runs used the
whole macro with EN low, transient from every node at 0 (uic), 10 s. Each line changes one
thing against the line above it, except where noted.

| cut | line, code 8 (mV) | falling step, least VMID - PW | power-on, least VMID - PW / VREF - PW |
|---|---|---|---|
| third cut | -8.75 | -27.6 mV | -92 / -265 mV |
| tree PMOS wells on VREF, thin oxide | -16.7 | | |
| tree PMOS pfet_g5v0d10v5, wells on VREF | +0.064 | +26.3 mV | -86 / -85 mV |
| hold MIM to VSS instead of VMID (30x30 um) | | | -14 / -17 mV |
| tree NMOS nfet_g5v0d10v5 too, hold 45x45 um | | | -2.4 / 0.0 mV |
| tree NMOS thick, hold 30x30 um, one kick dummy on VMID | | +17.8 mV | 0.0 / 0.0 mV |
| hold 40x40 um (this cut) | +0.064 | +17.0 mV | 0.0 / 0.0 mV |

A thin tree PMOS with its well on VREF is worse than on VMID, because its GIDL then flows
from VREF into the taps. pfet_g5v0d10v5 leaks 0.05 fA at the same bias whatever its gate, so
its well can sit on VREF, above every tap, where the 22 pF of Cref absorbs the coupling of
its gate.

With the couplings to VMID gone, power-on still failed through the tree's NMOS. A switch
that turns on as VDD rises takes its channel charge from its own nodes. The four on
switches between the selected tap and PW lift PW by a few millivolts, and the others lift
their isolated tree nodes by 0.3-0.6 V, which then drain through the ladder's junctions
into the selected tap. Thick-oxide NMOS carry about a quarter of the charge, and the hold
capacitor, now from PW to VSS, divides what reaches PW. A 0.42/4 nfet_g5v0d10v5 with source
and drain on VMID and its gate at VDD (xkick) injects the same kind of charge into VMID, so
M2's source rises ahead of its body. Two such dummies cost the falling step 8 mV of margin
for nothing.

## Fix

cells/vref_netlist.py: tree switches nfet_g5v0d10v5 and pfet_g5v0d10v5 0.42/4, PMOS wells on
VREF; hold MIM 40x40 um from PW to VSS; xkick on VMID. The estimated p-well junction
capacitance and the deep n-well diode leave the schematic, since LVS refuses the first and
the layout has no device for the second. The drawn cell's extraction carries both as
capacitance.

## Results on the schematic

`signoff sim signoff/orrtrimwake.toml trim --corner tt,slow,fast` (20 samples a corner) and
`signoff sim signoff/orrtrimwake.toml regulation --corner slow,fast` on this cut:

| figure | tt | slow | fast |
|---|---|---|---|
| trimmed code | 7 | 14 | 2 |
| range, codes 0-15, nominal | 142.8 mV | 139.4 mV | 145.8 mV |
| largest step, 20 samples | 19.3 mV | 19.2 mV | 18.9 mV |
| worst trim residual, 20 samples | 5.4 mV | 7.8 mV | 5.9 mV |
| untrimmed error at code 8, 20 samples | -6.1..+18.6 mV | -67.3..-42.1 mV | +48.2..+72.4 mV |
| regulation, worst over 0-70 C, 1.6-1.95 V, 0-5 mA | | 12.3 mV | 10.0 mV |

Regulation at slow fell from 24.7 mV to 12.3 mV, because the line sensitivity of the
reference is gone. Every sample is monotonic.
