# vref first cut: design failures met

## False operating point from the p-well junction model

With the p-well to deep n-well junction of M2 modelled by the kit's level-3 diode
(sky130_fd_pr__model__parasitic__diode_pw2dn, and equally with
sky130_fd_pr__diode_pw2nd_05v5), ngspice-45 returned an operating point in which every
ladder tap sat at VSS, the top ladder device held all of VMID and 0.39 nA vanished at the
p-well node. The same state came back with SPARSE and KLU, with default and with small gmin,
after a DC ramp of the supply, and a transient started from it stalled at 4 us.

Cause: the kit's level-3 diode does not conserve current when its anode is away from ground.
With the anode at 0.3 V and the cathode at 0.6 V, the cathode supplies 1.4 fA and the anode
receives none. At the p-well this gives the solver a path to nowhere.

Fix: the kit's diode is left out of cells/vref.spice. Its leakage (a few fA for the
well) is left out too. Its capacitance was an estimate in the netlist until the cell was drawn
(notes/vref-layout.md).
The deep n-well to substrate junction (diode_ps2dn) stays in, on VREF, because its anode is
VSS. A model of the p-well junction that conserves current would let the kit's figures in.

## Gate-induced drain leakage of the tree's PMOS swamped the ladder

With the transmission-gate PMOS in an n-well on VDD, each off PMOS (gate at VDD, drain near
0.3 V) injected 0.18 pA at tt, 27 C and 1 pA at ss, 0 C into its tap, from the well. The
ladder carries only tens of femtoamperes at ss, 0 C, so taps were pulled to the wrong level.

Fix: the tree's PMOS share one n-well on VMID, which is above every tap and every node of the
tree. With the well 1.6 V lower the injection falls below 0.04 fA at ss, 0 C.

## Ladder current spread over corners

A ladder of diode-connected pfet_01v8 at about 20 mV per device is deep in weak inversion.
With w=2 l=0.15 it carries about 2 pA at tt, 27 C, over 0.4 nA at ff, 70 C and tens of fA
at ss, 0 C, while the native chain moves by a factor of a few. At l=0.5 the ladder carried
only about 1 fA at tt, below the tree's own leakage, and the taps collapsed. The first cut
uses l=0.15, so the ladder meets the 100x rule at ff, 70 C but takes a large share of the
stack current there, which moves VMID and the temperature coefficient.

## Trim range short of the spread budget

The body effect of nfet_01v8 in this kit gives n - 1 of about 0.18 at the M2 bias, so the
16 codes span about 0.18 x VMID. With VMID near 0.35 V the range is about 63 mV at VREF
(126 mV at VOUT), against the spread of corners and 3 sigma that it must cover. A wider
range needs a larger VMID share, which costs headroom for M2 and raises the steps; the next
cut must weigh that against a smaller corner spread.
