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

RESULTS_PLACEHOLDER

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
| docs/ | the design review table |
| notes/ | design failures met, with cause and fix, and the first measurement |
