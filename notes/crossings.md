# Crossings outside the locked corners

The locked corners are tt, slow (ss, 1.6 V, 0 C, res and cap high) and fast (ff, 1.95 V, 70 C,
res and cap low). These runs look at the crossings between them, outside CI, on the design at
commit 3c0a087 (schematic).

## Slow-hot and fast-cold at 1.6 V

`signoff sim signoff/orrtrimwake.toml wake stability --corner slow --at temp=70` and
`--corner fast --at temp=0 --at vdd=1.6`. The regulation bench already sweeps 0 and 70 C at 1.6
and 1.95 V at every corner, so it covers these crossings in every sign-off run.

| crossing | trimmed code | vout_err_mv | settle_us | vref_kick_mv | pm_deg (0.1-5 mA) |
|---|---|---|---|---|---|
| ss, 1.6 V, 70 C | 14 | 6.3 | 1.40 | +0.28 | 82.2 |
| ff, 1.6 V, 0 C  | 2  | 1.4 | 0.95 | +0.33 | 77.6 |

Both hold every row that the benches judge.

## sf and fs: the reference fails

The kit's sf and fs sections at 27 C, 1.8 V, nominal passives, run by hand: a header with the
section, `.option seed=1 gmin=1e-16 abstol=1e-16 reltol=1e-4`, and the cells, with the SIGNOFF_*
variables set so that `python3 -m benches.trim`, `benches.wake` and `benches.regulation` ran
as they do under the sign-off. The block deck benches/vref_dc.sp ran the same way.

| section | VREF code 0 / 8 / 15 | reference current | trimmed code | trim residual at VOUT | untrimmed at VOUT | monotonic |
|---|---|---|---|---|---|---|
| tt | 0.625 / 0.670 / 0.705 V | 0.29 nA | 7  | 1.9 mV   | +7 mV    | yes |
| sf | 0.693 / 0.739 / 0.778 V | 1.47 nA | 0  | 48.2 mV  | +130 mV  | no  |
| fs | 0.533 / 0.569 / 0.594 V | 0.06 nA | 15 | 129.5 mV | -176 mV  | yes |

Cause. In these sections the kit moves the native device much further than nfet_01v8. At
VGS = 0 and VSB = 0.67 V a w=2 l=0.9 native carries 5.6 times its tt current in sf and 0.13
times in fs. At a fixed VGS, nfet_01v8 moves only 2.1 and 0.48 times. In ss and ff the native
moves 0.38 and 2.5 times. VREF follows the native's threshold against the stack's, so the
spread at code 8 grows from -35/+30 mV (ss/ff) to -102/+68 mV (fs/sf). In sf the PMOS ladder
also carries 16 times less than at tt while the tree's NMOS switches leak more, so the taps
are no longer ordered and the codes are not monotonic.

Status. Not mended. The 16 codes span about 80 mV at VREF, so neither skew can be trimmed,
and the architecture fixes the stack devices (nfet_01v8) and the ladder (diode-connected
PMOS). The case stands on signoff/pending as crossings_sf_fs, with these figures.

## Supply step while enabled (R9)

benches/supply_step.sp: the macro enabled at 1 mA, VDD stepped from 1.6 to 1.95 V in 1 us,
EN and TRIM held at the corner's level, code 15 and then code 0, 200 us after the step.
`signoff sim signoff/orrtrimwake.toml supply_step --corner tt,slow,fast`.

First run, without any p-well to deep n-well junction in the netlist: at code 0 the p-well rose
8.0 mV (tt) and 10.5 mV (fast) above M2's source during the step. The tree's switches couple
the step of their gate drive into the taps, and nothing held the p-well to the reference.
The kit's junction diode can't be used (notes/vref-first-cut.md), so the junction's
capacitance is now an estimate in the reference, 153 fF from PW to VREF for a 390 um^2 well
(cells/vref_netlist.py), which the drawn cell will replace by its extraction.

With it:

| corner | VREF step, code 15 / 0 | VOUT step, code 15 / 0 | least VMID - PW, code 15 / 0 |
|---|---|---|---|
| tt   | 2.19 / 2.80 mV | 5.68 / 7.39 mV | 443.5 / +0.38 mV |
| slow | 1.64 / 2.51 mV | 5.91 / 7.26 mV | 408.4 / +17.4 mV |
| fast | 3.15 / 3.76 mV | 5.87 / 7.66 mV | 479.3 / -3.86 mV |

At code 0 and fast the p-well still rose 3.9 mV above M2's source for a few microseconds, and
the specification asks that the body never rise above the source. The DC margin at code 0 is
VMID/16, about 28 mV. A MIM of 14 x 14 um (about 0.4 pF) from PW to VMID now holds the body to
the source on fast edges (a 10 x 10 um one left +2.9 mV at fast). The same bench then gave a
least VMID - PW at code 0 of +10.7 mV (tt), +23.2 mV (slow) and +7.0 mV (fast), so no junction
is forward-biased during the step.

The cost is a slower p-well after a trim change or at power-on: it is charged through the
tree from a ladder tap, which carries picoamperes at tt and tens of femtoamperes at ss, 0 C.
With about 0.55 pF on PW the time constant is of the order of milliseconds at tt and a few
tenths of a second at ss, 0 C (estimate, not simulated). The logic's REF_SETTLE_CYCLES must
come from a simulation of that settling, which stands on signoff/pending under logic.
