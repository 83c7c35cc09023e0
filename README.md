# orrtrimwake

orrtrimwake is a capless low-dropout regulator macro in SKY130 for the RF supply of a low-power
radio. It delivers 1.2 V at 0 to 5 mA from a 1.6 to 1.95 V supply over 0 to 70 C, with 100 pF
on its output. A picowatt reference stays on while the rest of the macro is powered down, so
the rail is back within 1% at most 5 us after EN rises.

## 1. Design

The reference is a three-transistor threshold-difference cell. A chain of native NMOS
(nfet_03v3_nvt) at zero gate-source voltage sets the current for a stack of two
diode-connected nfet_01v8. The upper stack device sits in its own p-well over deep n-well, and
its body is taken from a ladder of sixteen diode-connected PMOS between ground and the stack's
middle node. A 4-bit transmission-gate tree, driven by local inverters on the TRIM pins, selects
the tap, so the trim works by body bias and never forward-biases a junction. A MIM capacitor
holds the reference node.

When EN is high, a beta-multiplier bias feeds a PMOS-input folded-cascode error amplifier that
drives a pfet_01v8 pass device. A res_high_po divider closes the loop. The amplifier is
compensated into its cascode node, so the pass gate follows the supply. In power-down the bias
and amplifier draw no current, the pass gate is pulled to VDD and the output to ground.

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

The figures below come from one whole sign-off run, `signoff run signoff/orrtrimwake.toml`,
on the design at commit 5844907 (2026-12-24, verdict SIGNOFF OPEN). Every figure is from the
schematic: every block is simulated as transistors with junction areas and estimated wire
loads, and nothing is drawn or extracted yet. "Worst" is the worst value over the corners (tt;
slow = ss, 1.6 V, 0 C, res and cap high; fast = ff, 1.95 V, 70 C, res and cap low), the row's
temperature and supply sweep and, where the row asks, 20 fixed-seed mismatch samples.

| row | limit | worst | where | status |
|---|---|---|---|---|
| function_tt: \|VOUT - 1.2 V\| after wake, trimmed, 1 mA | <= 12 mV | 2.0 mV | tt | met |
| function: the same at every corner | <= 36 mV | 16.7 mV | slow | met |
| regulation: 0-70 C, 1.6-1.95 V, 0-5 mA after trim at 27 C | <= 36 mV | 24.7 mV | slow, 0 C, 1.95 V | met |
| trim_residual: best code at 27 C | <= 12 mV | 2.0 mV | tt | met |
| trim_residual_mc: best code, 20 samples a corner | <= 12 mV | 6.8 mV | fast, sample 7 | met |
| untrimmed_error at code 8 (printed) | none | 70.2 mV | fast, sample | measured |
| phase_margin, 0.1-5 mA | >= 45 deg | 73.7 deg | fast | met |
| psrr_100k at 1 mA | >= 24 dB | 34.0 dB | fast | met |
| wake_settle to 1% after the EN edge | <= 5 us | 1.63 us | slow | met |
| pd_current | <= 40 nA | 1.27 nA | tt | met |
| quiescent_current, no load | <= 80 uA | 36.0 uA | tt | met |
| noise, 100 Hz-1 MHz, estimate from .noise (stretch) | <= 150 uVrms | 161 uVrms | tt | missed |
| bias_startup | 1 | 1 | all | met |
| model_match, logic_bench, logic_reset, flow rows | | | | not built yet |

The same run printed these figures beside its rows (schematic, same commit).

| figure | tt | slow | fast |
|---|---|---|---|
| trimmed code (trim at 27 C, 1.8 V, 1 mA) | 7 | 14 | 2 |
| VREF kick after enable, peak (wake bench) | -0.20 mV | +0.17 mV | -0.35 mV |
| loop unity-gain frequency at 1 mA | 1.63 MHz | 1.25 MHz | 2.13 MHz |
| gain margin, 0.1-5 mA | 10.5 dB | 10.6 dB | 10.5 dB |
| phase margin at 0 mA (bleed only) | 26.5 deg | 28.9 deg | 24.6 deg |
| bias current IB into the amplifier | 2.00 uA | 1.56 uA | 2.72 uA |

The trim curves and the wake transient of that run are shown below (`python3 docs/plots.py
build/signoff/orrtrimwake --label ...` draws them from a run folder).

![Trim curves at 27 C, 1 mA](docs/trim_curves.png)

![Wake from power-down at 1 mA](docs/wake.png)

The first measurement of the design, the trim range, steps and untrimmed spread at the three
corners with 20 mismatch samples, is written up in notes/first-measurement.md. With the
present blocks (same run) the untrimmed error at code 8 spans -67.7 to +70.2 mV at VOUT
against the plan's budget of +/-105 mV, the 16 codes span 134 to 151 mV, and the largest step
under mismatch is 17.2 mV, over the plan's 15 mV step budget (the row's 12 mV residual still
holds, at 6.8 mV worst).

Items not met yet, and parts of the specification not built yet, are listed in signoff/pending.

## 3. Use

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice, Python 3 and the SKY130 kit under PDK_ROOT. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the open
list, signoff/pending, which CI prints.

The whole circuit at the typical corner, one bench after another, with the table of its rows:

    make

Continuous integration, which runs the unit tests, builds the gm/ID tables and runs the whole
sign-off over every corner and mismatch sample:

    make test

One bench at one corner while designing:

    signoff sim signoff/orrtrimwake.toml wake --corner slow

## 4. Files

The source tree is laid out as follows.

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; vref.spice is typed out by vref_netlist.py |
| top/ | the top level, orrtrimwake.spice |
| benches/ | ngspice decks, the Python command benches (trim, regulation, wake) and their measurement code |
| model/ | the trim picker, trim.py |
| gmid/ | the script that builds gm/ID tables from the kit's models (`make gmid`, into build/gmid/) |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | pytest cases; inputs written for them in tests/cases/ |
| docs/ | the design review table, the datasheet curves and plots.py, which draws them from a sign-off run |
| notes/ | design failures met, with cause and fix, and the first measurement |
