# orrtrimwake

orrtrimwake is a capless low-dropout regulator macro in SKY130 for the RF supply of a low-power
radio. It delivers 1.2 V at 0 to 5 mA from a 1.6 to 1.95 V supply over 0 to 70 C, with 100 pF
on its output. A picowatt reference stays on while the rest of the macro is powered down, so
the rail is back within 1% at most 5 us after EN rises.

## 1. Design

The reference is a three-transistor threshold-difference cell. A chain of 72 native NMOS
(nfet_03v3_nvt) at zero gate-source voltage sets the current for a stack of two
diode-connected nfet_01v8. The upper stack device (M2) sits in its own p-well over deep n-well,
and its body is taken from a ladder of sixteen diode-connected PMOS between ground and the
stack's middle node (VMID). A 4-bit transmission-gate tree of thick-oxide switches, driven by
local inverters on the TRIM pins, selects the tap, so the trim works by body bias and no
junction of M2 is forward-biased at any code, supply step or power-on. A 3.2 pF MIM holds M2's
body (PW) to ground, and a dummy switch on VMID gives M2's source more channel charge at
power-on than the tree gives its body. A 22 pF MIM holds the reference node. The reference core
is drawn (layout/vref.py) and its extraction is simulated in every bench.

When EN is high, a beta-multiplier bias feeds a PMOS-input folded-cascode error amplifier that
drives a pfet_01v8 pass device. A 41 kOhm res_high_po divider closes the loop, and its 29 uA
bleed keeps the loop stable at no load. The amplifier is compensated into its cascode node, so
the pass gate follows the supply. In power-down the bias and amplifier draw no current, the
pass gate is pulled to VDD and the output to ground.

```
 VDD 1.6-1.95 V (always on)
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
```

The pins of the macro are listed in the table below.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V, always on |
| VSS | supply | ground |
| EN | input | high enables the regulator; low powers it down, the reference stays on |
| TRIM0..TRIM3 | input | static trim code, binary; code 0 gives the lowest VOUT, 15 the highest, 8 is the reset code |
| VOUT | output | 1.2 V rail |

## 2. Results

The datasheet, doc/datasheet.rst, gives the whole characterisation. The figures below come
from one whole sign-off run of signoff/orrtrimwake.toml (`signoff run
signoff/orrtrimwake.toml` in a clean clone) on commit 1236696. The run ended in SIGNOFF OPEN,
and every item it failed is on the open list: the rows ref_settle and ref_settle_mc and the
rows of the synthesizer's rail. The figures of signoff/vref.toml (rows body_reverse_bias and
junction_reverse_bias, bench vref_body) come from the CI run on commit 416480c, whose
reference core and benches of signoff/orrtrimwake.toml are those of 1236696 but for the trim
search's pivoting (notes/crossings.md). It ended in SIGNOFF OPEN for both configurations, with
every failing item on the open list. In every
whole-circuit bench the reference core is its C-only extraction from the drawn layout, and the
other blocks are schematic with junction areas and estimated wire loads ("extracted reference"
below). The row body_reverse_bias runs on the extracted cell alone. "Worst" is the worst value
over the corners (tt; slow = ss, 1.6 V, 0 C, res and cap high; fast = ff, 1.95 V, 70 C, res and
cap low), the row's temperature and supply sweep and, where the row asks, 20 fixed-seed
mismatch samples a corner.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| function_tt: \|VOUT - 1.2 V\| after wake, trimmed, 1 mA | <= 12 mV | 2.25 mV | tt | extracted reference | met |
| function: the same at every corner | <= 36 mV | 10.7 mV | slow | extracted reference | met |
| regulation: 0-70 C, 1.6-1.95 V, 0-5 mA after trim at 27 C | <= 36 mV | 13.5 mV | slow, 70 C, 1.95 V | extracted reference | met |
| trim_residual: best code at 27 C | <= 12 mV | 2.25 mV | tt | extracted reference | met |
| trim_residual_mc: best code, 20 samples a corner | <= 12 mV | 6.89 mV | fast, sample 10 | extracted reference | met |
| untrimmed_error at code 8 (printed) | none | 74.2 mV | slow, sample 15 | extracted reference | measured |
| phase_margin, 0.1-5 mA | >= 45 deg | 78.7 deg | fast, 0.1 mA | extracted reference | met |
| psrr_100k at 1 mA | >= 24 dB | 35.0 dB | slow | extracted reference | met |
| wake_settle to 1% after the EN edge | <= 5 us | 1.67 us | slow | extracted reference | met |
| pd_current | <= 40 nA | 0.365 nA | tt | extracted reference | met |
| quiescent_current, no load | <= 80 uA | 59.1 uA | tt | extracted reference | met |
| noise, 100 Hz-1 MHz, estimate from .noise (stretch) | <= 150 uVrms | 155.5 uVrms | tt | extracted reference | missed |
| bias_startup | 1 | 1 | all | extracted reference | met |
| ref_startup | 1 | 1 | all | extracted reference | met |
| body_reverse_bias: least of VMID - PW and VREF - PW (run on 416480c) | >= 0 mV | 4.63 mV | slow, power-on | extracted cell | met |
| junction_reverse_bias (project row): every junction of the cell (run on 416480c) | >= 0 mV | -466.6 mV | fast, power-on | extracted cell | missed, open |
| model_match: \|model - transistors\| over 16 codes | <= 4 mV | 0.084 mV | fast | model against extracted reference | met |
| logic_bench: failed checks of trimreg's bench | 0 | 0 | Icarus | RTL | met |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| flow_setup_slack, slow and fast Liberty, 5% derate | >= 0 ns | 4.995 ns | fast | routed trimreg | met |
| flow_hold_slack, slow and fast Liberty, 5% derate | >= 0 ns | 0.114 ns | fast | routed trimreg | met |
| flow_violations after routing | 0 | 0 | | routed trimreg | met |
| gmin_independence (project row): VREF shift for gmin / 10 | <= 0.1 mV | 0.032 mV | slow | extracted reference | met |
| pd_current_corners (project row, stretch): EN low, every corner | <= 20 nA | 7.35 nA | fast | extracted reference | met |
| ref_settle (project row): VREF and PW settled after power-on and trim steps, EN low | <= 10 ms | 34.1 s | slow, PW after power-on at code 8 | extracted reference | missed, open |
| ref_settle_mc (project row): ref_settle over five samples at slow | <= 10 ms | 36.5 s | slow, sample 1 | extracted reference | missed, open |

The rows of the synthesizer's rail (syn_*) are in the locked limits, but that rail is not built
yet, so the run has no bench for them and lists them open.

The run's three planted faults were caught: the compensation capacitor returned to GATE fails
psrr_100k (21.2 dB at slow), a fifth unit in the divider's upper resistor (a gain of 2.0 in
place of 1.8) fails trim_residual (108 mV at fast), and a trim write that does not restart
trimreg's settling count fails logic_bench (135 failed checks). The fourth fault, M2's deep
n-well left out of the drawing, is judged by signoff/vref.toml and was caught by LVS in the CI
run on 416480c, where the drawn cell also passed Magic's full DRC, the kit's KLayout deck and
netgen LVS.

The same run printed these figures beside its rows (extracted reference).

| figure | tt | slow | fast |
|---|---|---|---|
| trimmed code (trim at 27 C, 1.8 V, 1 mA) | 7 | 14 | 2 |
| trim range, codes 0-15, nominal | 142.9 mV | 139.5 mV | 145.9 mV |
| untrimmed error at code 8, 20 samples | -13.0..+18.7 mV | -74.2..-42.1 mV | +41.3..+72.3 mV |
| largest step, 20 samples | 19.7 mV | 19.4 mV | 19.4 mV |
| VREF kick after enable, peak (wake bench) | -0.20 mV | +0.17 mV | -0.35 mV |
| loop unity-gain frequency at 1 mA | 1.65 MHz | 1.25 MHz | 2.17 MHz |
| gain margin, 0.1-5 mA | 10.4 dB | 10.6 dB | 10.5 dB |
| phase margin at 0 mA (bleed only) | 56.3 deg | 62.1 deg | 50.3 deg |
| 5 -> 0 mA load release, peak / back within 1% | +129 mV / 0.93 us | +138 mV / 1.20 us | +123 mV / 0.71 us |
| bias current IB into the amplifier | 2.01 uA | 1.57 uA | 2.73 uA |

The body margins below were printed by bench vref_body in the CI run on 416480c (extracted
cell alone). Power-on counts from the end of the 10 us ramp, and the ramp from 1 us is listed
on its own line.

| figure | tt | slow | fast |
|---|---|---|---|
| least VMID - PW over the 16 codes at DC | 28.5 mV | 25.9 mV | 30.9 mV |
| least margin through 1 us supply steps, codes 0 and 15 | 22.1 mV | 18.3 mV | 26.6 mV |
| least margin after the power-on ramp | 6.20 mV | 4.63 mV | 10.27 mV |
| least margin through the ramp, from 1 us | 1.27 mV | 0.80 mV | 2.04 mV |
| least margin of every junction of the cell | -465.6 mV | -465.1 mV | -466.6 mV |

The junctions other than M2's body are forward-biased by the tree's channel charge on
full-scale trim steps and at power-on (notes/vref-junction-margins.md).

The reference settles slowly after power-on because it runs on picoamperes, and at slow M2's
body is charged through a ladder that carries femtoamperes. The settling times that bench
ref_start printed in the run on 1236696 are listed below (EN low, VREF within 1% of its
operating point, PW within 1% of VMID). Row ref_settle (10 ms) is met at fast only, because the
cell has no settling assist yet (notes/settling-assist.md).

| event | tt, VREF / PW | slow, VREF / PW | fast, VREF / PW |
|---|---|---|---|
| power-on at code 0, VDD 0 -> supply in 10 us | 32 ms / 69 ms | 1.69 s / 5.85 s | 2.8 ms / 3.4 ms |
| power-on at code 8 | 0.11 s / 0.33 s | 11.7 s / 34.1 s | 3.0 ms / 3.8 ms |
| power-on at code 15 | 23 ms / 7 us | 0.22 s / 8 us | 3.7 ms / 6 us |
| trim step, code 0 -> 15 | 11 ms / 6 us | 0.12 s / 10 us | 1.4 ms / 5 us |
| trim step, code 15 -> 0 | 22 ms / 51 ms | 1.61 s / 5.77 s | 1.0 ms / 0.5 ms |

Over five fixed-seed mismatch samples at slow the longest time, PW after power-on at code 8,
lies from 31.2 to 36.5 s (row ref_settle_mc). trimreg keeps ready low for 48.0 s after reset
release and after every trim change, which covers these samples (datasheet section 13). The
power-on at code 8 is shown below on a logarithmic time axis.

![Reference power-on at code 8, EN low](doc/power_on.png)

The crossings outside the locked corners (ff at 70 C and 1.6 V, passives against transistors,
sf and fs) were run once outside CI on the schematic (notes/crossings.md). Every row that their
benches judge holds, except at sf and fs, where the reference cannot be trimmed to 1.2 V.

The trim curves and the wake transient of the run on 1236696 are shown below (`python3
doc/plots.py RUN_FOLDER --label ...` draws these, the power-on curves and the datasheet's
loop-gain and supply-rejection curves from a run folder), followed by the drawn reference core
(75.1 x 75.6 um, `python3 layout/plot.py`). The datasheet holds the rest of the curves.

![Trim curves at 27 C, 1 mA](doc/trim_curves.png)

![Wake from power-down at 1 mA](doc/wake.png)

![Drawn reference core](doc/vref_layout.png)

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

The drawn reference core, written to build/gds/vref.gds:

    make layout

Continuous integration, which runs the unit tests, builds the gm/ID tables and the layout and
runs the whole sign-off of both configurations over every corner and mismatch sample:

    make test

The long model records (VOUT over 0-70 C at every code and corner, the trim curves, the noise
spectrum from 10 Hz to 10 MHz), outside CI, into build/records/ and two datasheet curves:

    make records

One bench at one corner while designing:

    signoff sim signoff/orrtrimwake.toml wake --corner slow

## 4. Files

The source tree is laid out as follows.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vref.spice is typed out by vref_netlist.py |
| top/ | the top level, orrtrimwake.spice |
| benches/ | ngspice decks, the Python command benches and their measurement code, the trimreg testbench |
| model/ | the trim picker (trim.py), the model of output error and noise (ldo_model.py) and its long records (records.py) |
| logic/ | trimreg.sv, the always-on enable and trim register |
| flow/ | the OpenROAD flow configuration of trimreg on sky130hd |
| layout/ | vref.py, which draws the reference core with gdstk, and plot.py, which draws its picture |
| gmid/ | the script that builds gm/ID tables from the kit's models (`make gmid`, into build/gmid/) |
| signoff/ | the sign-off configurations (orrtrimwake.toml, vref.toml), the locked limits and the open list |
| tests/ | pytest cases; inputs written for them in tests/cases/; planted faults in tests/faults/ |
| doc/ | the datasheet (datasheet.rst), the design review table (design_review.rst), the plots and plots.py, which draws them from a sign-off run |
| notes/ | design failures met, with cause and fix, and the first measurement |
