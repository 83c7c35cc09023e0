# vref junction margins: the tree's injection into the taps

## 1. Junctions and figures

Besides M2's body, the reference core has junctions on every tree and ladder node. The tap,
level and PW nodes are n+ of the tree NMOS in the substrate and p+ of the tree PMOS in wells
on VREF. Every ladder PMOS has its drain (tap k) in its own n-well on tap k+1. VMID and the
nodes of M3's stack are n+ in the substrate. Bench vref_body prints the least reverse margin
over all of them, rounded to 1 uV, for each event below. The power-on margins count from the
end of the 10 us ramp, and the ramp (from 1 us) enters the least of all only when it is
negative. A run that fails or stops short voids its event's figures and both least figures.

| figure | event |
|---|---|
| least_junction_dc_mv | the 16 codes at DC |
| least_junction_step_mv | 1.6 -> 1.95 V and 1.95 -> 1.6 V supply steps of 1 us, codes 0 and 15 |
| least_junction_power_mv, least_junction_ramp_mv | supply ramp from 0 V in 10 us, codes 0 and 15 |
| least_junction_trim_up_mv, least_junction_trim_down_mv | code 0 -> 15 and 15 -> 0, 100 ns edges through 10 kOhm |
| least_junction_mv | least of the above (row junction_reverse_bias, at least 0 mV) |

The locked figure least_margin_mv now counts power-on from the ramp's end as well. At slow,
extracted, it rose from 0.80 mV to 4.63 mV, and the 0.80 mV of the ramp is printed as
least_ramp_mv.

## 2. Today's cell, extracted

The drawn cell at HEAD 31cc0a3 gave the figures below (mV).

| figure | tt | slow | fast |
|---|---|---|---|
| least_margin_mv (body_reverse_bias) | 6.20 | 4.63 | 10.27 |
| least_step_mv (body) | 22.13 | 18.32 | 26.63 |
| least_ramp_mv (body) | 1.27 | 0.80 | 2.04 |
| least_junction_dc_mv | 0 | 0 | 0 |
| least_junction_step_mv | -74.6 | -76.9 | -51.7 |
| least_junction_power_mv | -464.4 | -392.4 | -466.6 |
| least_junction_ramp_mv | -447.4 | -382.0 | -433.0 |
| least_junction_trim_up_mv | -465.6 | -465.1 | -425.2 |
| least_junction_trim_down_mv | -446.2 | -380.7 | -426.4 |
| least_junction_mv | -465.6 | -465.1 | -466.6 |

The DC zeros are nodes that an on switch ties to VSS. The weakest junctions were tap 1 or
level1_7 against VSS on the falling supply step, the ladder junction under tap 14 or 15 on the
rising one, a level node against VREF after power-on, tap 3 against VSS on 0 -> 15 and the
ladder junction under tap 8 on 15 -> 0.

## 3. Failures

Each failure below was met on the schematic at slow unless noted.

| failure | cause | fix |
|---|---|---|
| tree nodes up to 0.61 V above VREF after power-on, for milliseconds | the on switches' gates rise with VDD and their gate-to-channel capacitance (about 5 fF at 0.42/4) lifts nodes of a few fF to VDD less a threshold, while VREF is at 12 mV at the end of the ramp | a 10x10 um MIM on every tree node, switches 0.42/2 |
| ladder junctions forward by 17 mV after power-on, with node capacitors | at code 0 the odd taps carry an on switch and the even ones none, so their lift differs | half-length NMOS on each switch input, gate on the opposite phase, so every tap has one channel at power-on, 4.2 mV left |
| level1_7 at -134 mV on the falling supply step, ladder junctions forward on the rising one | the same coupling, with the gates moving by 0.35 V | node capacitors |
| tap 3 at -465 mV on 0 -> 15 (extracted) | an opening switch leaves its channel charge on the tap | node capacitors and the dummies |
| ladder junction under the new tap forward by about 300 mV on a full-scale trim step, VMID 90 mV below tap 15 on 0 -> 15 | PW's hold capacitor (3.2 pF) swings by 0.42 V onto the new tap, and through M2's body onto VMID, and only the femtoampere ladder can restore them | none in the cell without moving the trim, see section 6 |
| PW 0.4 mV below VSS on the falling supply step at code 15 | PW sits at zero bias through four on switches, and their gates couple the step into it | none found |
| VREF moved up to 15.8 mV (0.42/0.5) and 6.3 mV (0.42/1) at DC | off leakage of shorter tree switches | 0.42/2, 0.90 mV at most |
| power-on at code 8 not within 1% of VREF in 10 s (1.18%, slow, extracted) | slow settling of PW and VREF, as in notes/settling-assist.md | power-on is run at codes 0 and 15, as before |
| bench hung in its first DC point | ngspice parses a nested min() of 60 terms in exponential time | the junctions are folded one term at a time |

## 4. Attempts

Each attempt was a scratch copy of cells/vref_netlist.py run as a schematic through a scratch
copy of signoff/vref.toml at slow. The columns give the largest VREF change over the 16 codes
against today's schematic, least_margin_mv, and the least margins of the events (mV). In
attempts 13 to 17 the kick dummy stayed at 0.42/4.

| attempt | change | VREF | body_reverse_bias | body, step | body, ramp | step | power-on | trim up | trim down |
|---|---|---|---|---|---|---|---|---|---|
| 0 | today's schematic | 0 | 4.63 | 16.80 | 0.59 | -134.0 | -611.4 | -636.2 | -657.5 |
| 1 | tree PMOS wells on VDD | -0.13 | -0.30 | 16.92 | -0.08 | -160.3 | -914.1 | -629.1 | -673.5 |
| 2 | as 1, dummies 0.42/2 | -0.08 | -0.46 | 17.02 | -0.28 | -159.6 | -855.4 | -535.3 | -203.9 |
| 3 | ladder wells on VMID | -22.7 | -10.93 | -10.93 | 0.64 | -135.9 | -564.9 | -852.4 | -859.6 |
| 4 | as 3, switches 0.42/0.5, 7x7 um node MIM | +23.2 | 6.05 | 9.65 | 0.29 | -0.81 | -9.8 | -94.7 | -328.6 |
| 5 | switches 0.42/0.5, 7x7 um node MIM | +15.8 | 6.33 | 26.21 | 0.37 | -0.05 | -5.5 | -90.6 | -300.4 |
| 6 | switches 0.42/1, 7x7 um, dummies 0.42/0.5 | +6.3 | 6.15 | 23.77 | 0.40 | -0.14 | -6.2 | -94.2 | -313.6 |
| 7 | switches 0.42/0.5, 10x10 um, dummies 0.42/0.5 | +15.8 | 6.49 | 26.25 | 0.37 | -0.05 | -3.4 | -94.8 | -282.0 |
| 8 | switches 0.42/0.5, 10x10 um | +15.8 | 6.49 | 26.19 | 0.37 | -0.05 | -3.8 | -92.1 | -279.8 |
| 9 | switches 0.42/4, 10x10 um | 0.00 | 5.76 | 16.30 | 0.58 | -0.95 | -17.2 | -77.8 | -286.0 |
| 10 | switches 0.42/2, 10x10 um | +0.85 | 6.16 | 20.82 | 0.46 | -0.37 | -9.1 | -86.5 | -289.7 |
| 11 | as 10, dummies 0.42/1 (proposed) | +0.90 | 6.16 | 20.90 | 0.46 | -0.37 | -4.2 | -90.6 | -294.3 |
| 12 | as 10, dummies 0.42/2 | +0.89 | 6.16 | 20.90 | 0.46 | -0.37 | -9.3 | -93.5 | -297.8 |
| 13 | as 11, 15x15 um MIM on VMID | +0.89 | 5.03 | 24.13 | 0.02 | -0.34 | -4.2 | -44.8 | -294.5 |
| 14 | as 11, inverters l=20 | no operating point | | | | | | | |
| 15 | as 11, inverters l=5 | +0.90 | 5.99 | 16.32 | 0.58 | -0.41 | -4.2 | -88.8 | -294.0 |
| 16 | as 11, 5x5 um node MIM | +0.89 | 5.42 | 16.47 | 0.58 | -0.42 | -31.1 | -89.9 | -330.2 |
| 17 | as 11, no node MIM | +0.89 | 5.27 | 16.56 | 0.60 | -111.6 | -570.8 | -457.4 | -146.7 |

Attempts 1 and 2 broke body_reverse_bias at power-on, and 3 and 4 moved the trim, since the
ladder's body effect then differs along the string. The bench still read the tree wells on
VREF and the ladder wells on the tap above, so the junction columns of attempts 1 to 4 are
indicative only. The
operating point of attempt 14 did not converge at gmin 1e-17. Slower gate edges (15) changed
nothing, because the channel charge has nowhere to go but the isolated nodes whatever the
edge. Holding the kick dummy at 0.42/4 with 0.42/2 switches cost the falling step 4.6 mV of
body margin (16.33 mV against 20.90 mV), so it keeps the switches' size.

## 5. Proposed cut

The proposed cut (/tmp/helper_c/vref_junction_cut.patch, not applied) makes the tree switches
and the kick dummy 0.42/2, adds a 0.42/1 nfet_g5v0d10v5 on the input of each of the 30
switches with its gate on the opposite phase, and a 10x10 um MIM from each of the 29 tree nodes
to VSS (2900 um2 of MIM, nearly twice the hold capacitor). Its schematic figures are given
below next to today's (mV).

| figure | tt today | tt cut | slow today | slow cut | fast today | fast cut |
|---|---|---|---|---|---|---|
| largest VREF change at DC | | +0.31 | | +0.90 | | +0.10 |
| least_margin_mv (body_reverse_bias) | 6.43 | 8.56 | 4.63 | 6.16 | 10.01 | 10.90 |
| least_step_mv (body) | 21.11 | 24.23 | 16.80 | 20.90 | 26.32 | 28.09 |
| least_ramp_mv (body) | 1.04 | 0.69 | 0.59 | 0.46 | 1.96 | 0.97 |
| least_junction_dc_mv | 0 | 0 | 0 | 0 | 0 | 0 |
| least_junction_step_mv | -130.3 | -0.38 | -134.0 | -0.37 | -87.5 | -0.39 |
| least_junction_power_mv | -625.8 | -5.7 | -611.4 | -4.2 | -508.5 | -5.9 |
| least_junction_ramp_mv | -614.9 | -5.6 | -564.3 | -3.7 | -507.7 | -5.7 |
| least_junction_trim_up_mv | -606.2 | -77.8 | -636.2 | -90.6 | -521.8 | -55.0 |
| least_junction_trim_down_mv | -645.7 | -319.1 | -657.5 | -294.3 | -568.2 | -324.7 |
| least_junction_mv | -645.7 | -319.1 | -657.5 | -294.3 | -568.2 | -324.7 |

The extraction carries about a third of the kit's p-well junction capacitance. With 153 fF
added from PW to VREF in the schematic at slow, today's cell gave least_margin_mv 4.44,
least_ramp_mv 0.57 and least_junction_mv -657.4, and the cut gave 5.94, 0.44 and -296.1
(step -0.40, power-on -4.2, trim up -91.4). With gmin and abstol at 1e-18 instead of 1e-17,
the cut's VREF moved by 0.023 mV at most over the 16 codes (slow).

## 6. What remains

Row junction_reverse_bias stays missed with the cut. The full-scale trim steps fail by
-55 to -325 mV, because PW's charge must come through the selected tap, and power-on leaves
the ladder junctions 4-6 mV forward for lack of uniform lift (the PW group carries the hold
capacitor). A settling assist that supplies PW's charge from its own follower while the tree
output is cut from PW, as in notes/settling-assist.md, removes the first, and can hold the
taps through the second once the tree's lift is this small. PW's 0.4 mV dip below VSS at
code 15 on a falling supply step remains without a fix in the cell. The cut needs the layout
(layout/vref.py) redrawn before the extracted rows can be run.
