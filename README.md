# orrtrimwake

orrtrimwake is a capless low-dropout regulator macro in SKY130 for the RF supply of a low-power
radio. It holds two independent rails, VOUT for the RF circuits and VOUT_SYN for the synthesizer,
each delivering 1.2 V at 0 to 5 mA from a 1.6 to 1.95 V supply over 0 to 70 C, with 100 pF on
its output. Each rail has its own picowatt reference, trim code and enable, and its reference
stays on while the rest of the rail is powered down, so the rail is back within 1% at most 5 us
after its enable rises. The two rails share only VDD and VSS.

## 1. Design

The reference is a three-transistor threshold-difference cell. A chain of 72 native NMOS
(nfet_03v3_nvt) at zero gate-source voltage sets the current for a stack of two
diode-connected nfet_01v8. The upper stack device (M2) sits in its own p-well over deep n-well,
and its body is taken from a ladder of sixteen diode-connected PMOS between ground and the
stack's middle node (VMID). A 4-bit transmission-gate tree of thick-oxide switches, driven by
local inverters on the TRIM pins, selects the tap, so the trim works by body bias and no
junction of M2 is forward-biased at any code, supply step or power-on. A 3.2 pF MIM holds M2's
body (PW) to ground, and a dummy switch on VMID gives M2's source more channel charge at
power-on than the tree gives its body. A 23.6 pF MIM array holds the reference node.

When EN is high, a beta-multiplier bias feeds a PMOS-input folded-cascode error amplifier that
drives a pfet_01v8 pass device. A 35 kOhm res_high_po divider closes the loop, and its 33 uA
bleed keeps the loop stable at no load. The amplifier is compensated into its cascode node, so
the pass gate follows the supply, and a twin of the compensation capacitor on the other fold
node cancels the noise of the cascode bias. In power-down the bias and amplifier draw no
current, the pass gate is pulled to VDD and the output to ground. Every block is drawn by its
own script in layout/ and simulated from its extraction in every bench.

One rail is the subcircuit rail (top/rail.spice), which holds these seven blocks. The macro
(top/orrtrimwake.spice) holds two instances of it, xrf and xsyn, and nothing else, so the two
rails are the same circuit with their own mismatch, trim and enable, and one antenna diode on
each input pin. The wire loads between the blocks of a rail are a bench-only subcircuit
(benches/wire_loads.spice), read from the assembled macro's extraction by layout/wire_loads.py,
that the benches hang on the rail's inner nets, so the top level holds no ideal element.

```
 VDD 1.6-1.95 V (always on)                      one rail (top/rail.spice)
  |
  +--[vref]--------VREF--[cref]--VSS          always on: native chain, M2/M3 stack, 16-PMOS ladder,
  |    ^ TRIM[3:0] (static, inverters inside)   |       4-bit TG tree; deep n-well of M2 on VREF
  |                                             v
 EN-->[enbuf]--ENI/ENBI-->[bias]--IB-->[ea]  FB up -> GATE up
                            |             |  Cc: VOUT -> cascode node
                            +-- off in PD |  GATE ------[passfet]--VOUT---+-- 100 pF (bench)
                                                   PD: GATE->VDD          |-- 0..5 mA (bench)
                                                   PD: VOUT->VSS          |
                                       FB <--[fbdiv]----------------------+

 the macro (top/orrtrimwake.spice)
   VDD, VSS --+--[xrf:  rail]<-- EN,     TRIM0..TRIM3       --> VOUT      (RF circuits)
              +--[xsyn: rail]<-- EN_SYN, TRIM_SYN0..TRIM_SYN3 --> VOUT_SYN  (synthesizer)
```

The pins of the macro are listed in the table below.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V, always on |
| VSS | supply | ground |
| EN | input | high enables the RF rail; low powers it down, its reference stays on |
| TRIM0..TRIM3 | input | static trim code, binary; code 0 gives the lowest VOUT, 15 the highest, 8 is the reset code |
| VOUT | output | 1.2 V RF rail |
| EN_SYN | input | the same as EN, for the synthesizer's rail |
| TRIM_SYN0..TRIM_SYN3 | input | the same as TRIM0..TRIM3, for the synthesizer's rail |
| VOUT_SYN | output | 1.2 V synthesizer's rail |

### The assembled macro

Both rails are drawn as one cell, orrtrimwake, 313.0 x 352.0 um in its LEF abstract
(110,176 um2). layout/orrtrimwake.py places each rail's seven drawn blocks from their own GDS by
a placement table and draws the wires, straps and pins by hand; the synthesizer's rail is the
mirror image of the RF rail about the centre line (notes/macro-layout.md). A p+ guard ring on
VSS, 2 um of met1 over a 1.4 um tap, runs round the macro and down its centre between the
rails. In each rail the reference core sits at the bottom, 205 um from its pass device at the
top. `make layout` writes build/gds/orrtrimwake.gds and the LEF abstract
build/lef/orrtrimwake.lef (CLASS BLOCK; the pins below; li1 to met5 obstructed over the whole
macro but the 2 um pin strips; each input pin's gate area and its 0.64 um2 of diode). The
blocks take 61,368 um2 of the 110,176 um2, a utilisation of 56%.

![The assembled macro](doc/macro_layout.png)

Every pin lies on the macro's edge, 2 um deep (x from the macro's left edge, in um):

| pin | layer | edge | x | width |
|---|---|---|---|---|
| TRIM3, TRIM2, TRIM1, TRIM0 | met2 | bottom | 30.23, 43.83, 57.43, 71.03 | 0.3 |
| EN | met2 | bottom | 89.00 | 0.3 |
| EN_SYN | met2 | bottom | 224.00 | 0.3 |
| TRIM_SYN0, TRIM_SYN1, TRIM_SYN2, TRIM_SYN3 | met2 | bottom | 241.97, 255.57, 269.17, 282.77 | 0.3 |
| VSS | met3 | top | 50.00 and 263.00 | 4.0 each |
| VOUT | met3 | top | 105.50 to 135.27 | 29.8 |
| VDD | met4 | top | 146.50 to 166.50 | 20.0 |
| VOUT_SYN | met3 | top | 177.73 to 207.50 | 29.8 |

The VDD, VOUT and VSS straps are sized for 10 mA, both rails at 5 mA. Since extraction gives
capacitance only, their IR drop is worked by hand (notes/macro-straps.md): at 5 mA a rail the
pass device sees 4.1 mV less than the VDD pin (besides the 12.1 mV inside the cell), VOUT's pin
sits 0.36 mV under the strap that the loop regulates, and every strap and via array is within
the kit's current-density limits. Every input pin carries a 0.64 um2 n+ diode to the substrate
(the kit's diode_pw2nd_05v5, review R23), which raises the antenna limit from 400 to 2856; with
300 um of chip-level routing on met3 the EN pins reach a ratio of 2133 and the TRIM pins 571
(notes/antenna-ratio.md, worked by hand; no antenna check was run).

## 2. Results

The datasheet, doc/datasheet.rst, gives the whole characterisation. The figures below come
from one whole sign-off run of every configuration in signoff/ (`bash .ci/run` on a clean clone
of commit 43d5171 with an empty HOME, 966 s of wall time). signoff/orrtrimwake.toml and
signoff/vref.toml ended in SIGNOFF OPEN, with every item they failed on the open list: the rows
ref_settle and ref_settle_mc, which carry out_of_reach with three records (notes/ref-settle/),
and junction_reverse_bias. The assembled macro's configuration and those of the six other
blocks ended in SIGNOFF PASS. Every block is drawn, and every bench of the whole circuit
simulates the C-only extraction of all seven ("extracted" below), with the wires between the
blocks loaded as the assembled macro's extraction gives them (section 1). The rows body_reverse_bias and
junction_reverse_bias run on the extracted reference core alone. "Worst" is the worst value
over the corners (tt; slow = ss, 1.6 V, 0 C, res and cap high; fast = ff, 1.95 V, 70 C, res and
cap low), the row's temperature and supply sweep and, where the row asks, 20 fixed-seed
mismatch samples a corner.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_tt: \|VOUT - 1.2 V\| after wake, trimmed, 1 mA | <= 12 mV | 2.24 mV | tt | extracted | met |
| function: the same at every corner | <= 36 mV | 10.7 mV | slow | extracted | met |
| regulation: 0-70 C, 1.6-1.95 V, 0-5 mA after trim at 27 C | <= 36 mV | 13.5 mV | slow, 70 C, 1.95 V | extracted | met |
| trim_residual: best code at 27 C | <= 12 mV | 2.24 mV | tt | extracted | met |
| trim_residual_mc: best code, 20 samples a corner | <= 12 mV | 6.19 mV | tt, sample 8 | extracted | met |
| untrimmed_error at code 8 (printed) | none | 80.5 mV | slow | extracted | measured |
| phase_margin, 0.1-5 mA | >= 45 deg | 71.5 deg | fast | extracted | met |
| psrr_100k at 1 mA | >= 24 dB | 35.9 dB | fast | extracted | met |
| wake_settle to 1% after the EN edge, other rail at 5 mA | <= 5 us | 1.85 us | slow | extracted | met |
| pd_current, both rails down | <= 40 nA | 0.740 nA | tt | extracted | met |
| quiescent_current, no load, EN_SYN low | <= 80 uA | 63.7 uA | tt | extracted | met |
| noise, 100 Hz-1 MHz, estimate from .noise (stretch) | <= 150 uVrms | 106.5 uVrms | tt | extracted | met |
| bias_startup | 1 | 1 | all | extracted | met |
| ref_startup | 1 | 1 | all | extracted | met |
| body_reverse_bias: least of VMID - PW and VREF - PW | >= 0 mV | 3.94 mV | slow, power-on | extracted cell | met |
| junction_reverse_bias (project row): every junction of the cell | >= 0 mV | -467.6 mV | fast, power-on | extracted cell | missed, open |
| model_match: \|model - transistors\| over 16 codes | <= 4 mV | 0.083 mV | fast | model against extracted | met |
| logic_bench: failed checks of trimreg's bench, both fields | 0 | 0 | Icarus | RTL | met |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| flow_setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 4.975 ns | fast | routed trimreg | met |
| flow_hold_slack, slow and fast Liberty, 5% derate | >= 0 ns | 0.115 ns | fast | routed trimreg | met |
| flow_violations after routing | 0 | 0 | | routed trimreg | met |
| syn_function_tt / syn_function: \|VOUT_SYN - 1.2 V\| after wake | <= 12 / 36 mV | 2.24 / 10.7 mV | tt / slow | extracted | met |
| syn_regulation | <= 36 mV | 13.5 mV | slow, 70 C, 1.95 V | extracted | met |
| syn_trim_residual / syn_trim_residual_mc | <= 12 mV | 2.24 / 11.2 mV | tt / slow, sample 11 | extracted | met |
| syn_phase_margin, 0.1-5 mA | >= 45 deg | 71.5 deg | fast | extracted | met |
| syn_psrr_100k | >= 24 dB | 35.9 dB | fast | extracted | met |
| syn_wake_settle, RF rail at 5 mA | <= 5 us | 1.85 us | slow | extracted | met |
| syn_quiescent_current, EN low | <= 80 uA | 63.7 uA | tt | extracted | met |
| syn_noise (stretch) | <= 150 uVrms | 106.5 uVrms | tt | extracted | met |
| gmin_independence (project row): VREF shift for gmin / 10 | <= 0.1 mV | 0.022 mV | slow | extracted | met |
| pd_current_corners (project row, stretch): both rails down, every corner | <= 20 nA | 15.5 nA | fast | extracted | met |
| rail_enable_split (project row): the rail held down while the other runs | <= 10 mV | 0.004 mV | fast | extracted | met |
| glitch_recovery (project row): back within 1% after EN low pulses of 2-50 ns | <= 5 us | 1.72 us | slow | extracted | met |
| line_transient_1us (project row): \|VOUT - 1.2 V\| through 1 us VDD edges, 0 and 5 mA | <= 36 mV | 16.5 mV | slow, 5 mA | extracted | met |
| isolation_rf_load (project row): VOUT_SYN, RF 0 -> 5 mA in 100 ns and back | <= 2 mV | 1.69 mV | slow | extracted | met |
| isolation_syn_load (project row): VOUT, synthesizer's load step | <= 2 mV | 1.69 mV | slow | extracted | met |
| isolation_rf_enable (project row): VOUT_SYN, EN falling and rising | <= 2 mV | 0.98 mV | slow | extracted | met |
| isolation_rf_trim (project row): VOUT_SYN, RF trim steps to 0, 0 -> 15, 15 -> 0 | <= 2 mV | 0.026 mV | fast | extracted | met |
| ref_settle (project row): VREF and PW settled after power-on and trim steps, EN low | <= 10 ms | 33.8 s | slow, PW after power-on at code 8 | extracted | missed, out of reach, open |
| ref_settle_mc (project row): ref_settle over five samples at slow | <= 10 ms | 36.2 s | slow, sample 1 | extracted | missed, out of reach, open |

With both rails enabled the macro draws 127.4 uA at no load (tt, iq_both_ua of benches iq and
iq_syn), over the 80 uA that the quiescent-current rows set for one rail with the other down.
The isolation rows hold with VDD and VSS each through 1 Ohm and 1 nH and the victim read against
the macro's VSS pin (datasheet section 15). The 36 mV window holds through supply edges of up to
0.35 V/us; 100 ns edges move VOUT by up to +54 / -65 mV (datasheet section 16 gives the
earlier run's figures, +53 / -60 mV, with the estimated wire loads).

The assembled macro has its own configuration, signoff/macro.toml, which ended in SIGNOFF PASS in
the same run on 43d5171, as in its own run on e03df43 (the drawing of section 1, unchanged since). It lists the assembled cell alone, so its DRC
(Magic's full rules and the kit's KLayout deck sky130A_mr.drc) and LVS judge the whole drawing: both clean,
netgen matching 472 devices (the two rails and the ten antenna diodes), the LEF accepted. Its
rows run the wake bench on the assembled macro's own flat extraction (C only) at tt, with both
rails trimmed by one search:

| row | limit | figure | source |
|---|---|---|---|
| macro_wake (project row): RF rail within 1% after EN, synthesizer's rail at 5 mA | <= 5 us | 1.27 us | extracted whole, tt |
| macro_wake_syn (project row): the synthesizer's rail, RF rail at 5 mA | <= 5 us | 1.27 us | extracted whole, tt |

The same wake bench on the blocks' own extractions with the wire loads that the assembled
extraction gives settled in 1.27 us at tt (1.2652 us, signoff sim of signoff/orrtrimwake.toml on
968fe78), and in 1.25 us with the earlier estimates (signoff sim on e2f7a31). Its planted faults are caught by LVS: the TRIM pins numbered left to
right as if the reference core were not turned over, and the pass device's VSS strap left out.

Each drawn block also has its own configuration with one row on the block alone, judged on its
extraction in the same run on 43d5171, with the same figures as the run on 356e7a6. Their
figures are listed below.

| block | row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| cref | hold_capacitance, VREF to VSS at 10 kHz | >= 20 pF | 23.6 pF | 26.4 pF | 20.9 pF |
| enbuf | enable_delay, EN to ENI, worse edge | <= 20 ns | 1.29 ns | 1.90 ns | 1.04 ns |
| bias | output_current, IB into the amplifier's mirror input after a ramp and after an enable | 1.56-2.8 uA | 2.02 uA | 1.58 uA | 2.75 uA |
| ea | input_offset, mean +/- 3 sigma of 60 samples | +/-8 mV | -6.12..+5.78 mV | -6.17..+5.85 mV | -5.93..+5.90 mV |
| passfet | full_load_drive, gate for 5 mA at 0.4 V across | >= 450 mV | 742 mV | 459 mV | 1007 mV |
| fbdiv | ratio_error at VOUT, mean +/- 3 sigma of 30 samples | +/-5 mV | -2.95..+3.09 mV | -2.95..+3.09 mV | -2.95..+3.09 mV |

Each block bench loads its block as in the macro: ENI and ENBI carry the switch devices of
bias, ea and passfet, the amplifier's W=0.8 kick dummy and the bias cell's KICK pull-up gates,
and IB is sunk by a copy of the amplifier's mirror input.

The run's planted faults were all caught, the two of the assembled macro above among them. The compensation capacitor returned to GATE, drawn
and in the schematic, fails psrr_100k (21.4 dB at slow). One unit of the divider's lower
resistor shorted, drawn and in the schematic (a gain of 2.0 in place of 1.8), fails
trim_residual (108 mV at fast). The synthesizer's rail enabled by EN in the top level fails
rail_enable_split (1139 to 1253 mV on the rail that should be down, every corner). A trim
write that does not restart trimreg's settling count fails logic_bench (386 failed checks in that run). M2's deep n-well left out of the drawing fails LVS of
the reference core, and a join of the divider's upper resistor left out of its drawing fails
LVS of the divider.

The run on 6ef2ef6, before the second rail and the bias cell's KICK pull-up, printed these
figures beside its rows (extracted, one rail).

| figure | tt | slow | fast |
|---|---|---|---|
| trimmed code (trim at 27 C, 1.8 V, 1 mA) | 7 | 14 | 2 |
| trim range, codes 0-15, nominal | 142.9 mV | 139.5 mV | 145.9 mV |
| untrimmed error at code 8, 20 samples | -8.7..+13.1 mV | -69.6..-47.1 mV | +45.4..+66.5 mV |
| largest step, 20 samples | 19.7 mV | 19.4 mV | 19.4 mV |
| VREF kick after enable, peak (wake bench) | +0.34 mV | +0.35 mV | -0.47 mV |
| loop unity-gain frequency at 1 mA | 1.59 MHz | 1.21 MHz | 2.10 MHz |
| gain margin, 0.1-5 mA | 10.7 dB | 11.2 dB | 10.5 dB |
| phase margin at 0 mA (bleed only) | 51.9 deg | 57.3 deg | 46.4 deg |
| 5 -> 0 mA load release, peak / back within 1% | +142 mV / 0.92 us | +153 mV / 1.19 us | +134 mV / 0.70 us |
| bias current IB into the amplifier | 2.02 uA | 1.58 uA | 2.75 uA |

The body margins below were printed by bench vref_body in the run on 356e7a6 (extracted cell
alone).
Power-on counts from the end of the 10 us ramp, and the ramp from 1 us is listed on its own
line.

| figure | tt | slow | fast |
|---|---|---|---|
| least VMID - PW over the 16 codes at DC | 28.5 mV | 25.9 mV | 30.9 mV |
| least margin through 1 us supply steps, codes 0 and 15 | 22.2 mV | 18.4 mV | 26.7 mV |
| least margin after the power-on ramp | 5.28 mV | 3.94 mV | 9.60 mV |
| least margin through the ramp, from 1 us | 1.19 mV | 0.79 mV | 1.91 mV |
| least margin of every junction of the cell | -465.5 mV | -465.1 mV | -467.6 mV |

The junctions other than M2's body are forward-biased by the tree's channel charge on
full-scale trim steps and at power-on (notes/vref-junction-margins.md).

The reference settles slowly after power-on because it runs on picoamperes, and at slow M2's
body is charged through a ladder that carries femtoamperes. A settling assist beside each
reference (cell refassist, datasheet section 5) cuts the tap tree from M2's body while a follower
drives the body from the selected tap, and two timers in the same cell, a replica of the core's
chain and a copy of the ladder's leakage, tell trimreg when the reference has settled. The times
that bench ref_start printed in the sign-off run on d4c36bd are listed below (EN low, VREF within
1% of its operating point, PW within 1% of VMID, every block extracted).

| event | tt, VREF / PW | slow, VREF / PW | fast, VREF / PW |
|---|---|---|---|
| power-on at code 0, VDD 0 -> supply in 10 us | 20.7 ms / 20.7 ms | 0.148 s / 0.553 s | 2.80 ms / 2.80 ms |
| power-on at code 8 | 23.6 ms / 23.6 ms | 0.240 s / 0.600 s | 3.67 ms / 2.90 ms |
| power-on at code 15 | 30.6 ms / 7 us | 0.236 s / 8 us | 4.74 ms / 1 ms |
| write, code 0 -> 15 | 15.1 ms / 7 us | 0.129 s / 10 us | 1.78 ms / 5 us |
| write, code 15 -> 0 | 11.8 ms / 7.6 ms | 0.158 s / 0.463 s | 1.08 ms / 0.92 ms |

Without the assist the slowest, PW after power-on at code 8 at slow, took 33.8 s (run on
356e7a6). Row ref_power_on (at most 3.4 s after power-on) is met at every corner; row ref_settle
(10 ms) stays out of reach at tt and slow, where ideal followers would still need 0.69 s
(notes/ref-settle/). ready rises 1.14 to 1.76 times the settling time after power-on at the
reset code and after both writes, at every corner (rows ready_not_early and ready_not_late). Over
five fixed-seed mismatch samples at slow it spans 0.22 to 2.12 times, because the core timer's
natives and the follower's release spread; rows ready_not_early_mc and ready_not_late_mc stay
open (notes/settling-assist-follower.md). The power-on at code 8 is shown below on a logarithmic
time axis.

![Reference power-on at code 8, EN low](doc/power_on.png)

The crossings outside the locked corners (ff at 70 C and 1.6 V, passives against transistors,
sf and fs) were run once outside CI on the schematic (notes/crossings.md). Every row that their
benches judge holds, except at sf and fs, where the reference cannot be trimmed to 1.2 V.

The trim curves and the wake transient of the run on 356e7a6 are shown below (`python3
doc/plots.py RUN_FOLDER --label ...` draws these, the power-on curves and the datasheet's
loop-gain and supply-rejection curves from a run folder). The datasheet holds the rest of the
curves.

![Trim curves at 27 C, 1 mA](doc/trim_curves.png)

![Wake from power-down at 1 mA](doc/wake.png)

The seven drawn blocks are shown below at one scale (`python3 layout/plot.py --blocks`). Their
areas add up to 30,684 um2 a rail, with bias at 1,251 um2 as drawn on 79b758e with its KICK hold
devices; the assembled macro (`python3 layout/plot.py --macro`, section 1) holds two rails,
61,368 um2 of blocks in 110,176 um2, a utilisation of 56%. Each block's size, matching and row
are in the datasheet's layout section.

![Drawn blocks](doc/blocks_layout.png)

The design review table, with the run or test that covers each finding, is
doc/design_review.rst. Items not met yet, and parts of the specification not built yet, are
listed in signoff/pending with their figures.

## 3. Use

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under FLOW_HOME, Python 3 (numpy, gdstk, matplotlib, pytest) and the
SKY130 kit under PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the open
list, signoff/pending, which CI prints.

The whole circuit at the typical corner, one bench after another, with the table of its rows:

    make

The drawn blocks and the assembled macro, written to build/gds/, and the macro's LEF abstract,
written to build/lef/orrtrimwake.lef:

    make layout

The wire loads between the blocks, read again from the assembled macro's extraction after the
drawing changes (writes benches/wire_loads.spice):

    make wire_loads

Continuous integration, which runs the unit tests, builds the gm/ID tables and the layout and
runs the whole sign-off of every configuration over every corner and mismatch sample:

    make test

The long model records (VOUT over 0-70 C at every code and corner, the trim curves, the noise
spectrum from 10 Hz to 10 MHz) of the RF rail, outside CI, into build/records/rf/ and two
datasheet curves (`python3 model/records.py --rail syn` writes the synthesizer's rail's into
build/records/syn/):

    make records

One bench at one corner while designing:

    signoff sim signoff/orrtrimwake.toml wake --corner slow

## 4. Files

The source tree is laid out as follows.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vref.spice is typed out by vref_netlist.py |
| top/ | the top level, orrtrimwake.spice, one rail, rail.spice, and orrtrimwake_cells.spice, which adds the blocks' schematics for the assembled macro's LVS |
| benches/ | ngspice decks, the Python command benches and their measurement code, the trimreg testbench |
| model/ | the trim picker (trim.py), the model of output error and noise (ldo_model.py) and its long records (records.py) |
| logic/ | trimreg.sv, the always-on enable and trim register |
| flow/ | the OpenROAD flow configuration of trimreg on sky130hd |
| layout/ | kit.py, the kit's rules and device shapes; one gdstk script a block (vref.py, cref.py, enbuf.py, bias.py, ea.py, passfet.py, fbdiv.py); orrtrimwake.py, the assembled macro and its LEF; wire_loads.py, which reads the wire loads from the assembled extraction; plot.py, which draws their pictures |
| gmid/ | the script that builds gm/ID tables from the kit's models (`make gmid`, into build/gmid/) |
| signoff/ | the sign-off configurations (orrtrimwake.toml; macro.toml, the assembled macro; and one a drawn block, whose kind, kit and corners are in block.limits.toml), the locked limits and the open list |
| tests/ | pytest cases; inputs written for them in tests/cases/; planted faults in tests/faults/ |
| doc/ | the datasheet (datasheet.rst), the design review table (design_review.rst), the plots and plots.py, which draws them from a sign-off run |
| notes/ | design failures met, with cause and fix, and the first measurement |
