# Simulator settings for the picoampere nodes

## Failure

With gmin and abstol at 1e-15, the bench benches/gmin_check.sp (whole macro, EN high, code 8,
1 mA) moved VREF by -0.159 mV at slow (ss, 0 C, 1.6 V) when gmin dropped to 1e-16. At tt the
move was 0.013 mV and at fast 0.001 mV. At ss and 0 C the ladder of the reference carries tens of
femtoamperes, so 1e-15 S across a few hundred millivolts is no longer small against it.

## Fix

The configuration sets gmin = 1e-16 and abstol = 1e-16 for every simulation
(signoff/orrtrimwake.toml, [spice] options). The same bench, stepping gmin from 1e-16 to 1e-17
in one run, gave VREF shifts of +0.0009 mV (tt), -0.025 mV (slow) and +0.0004 mV (fast), and
VOUT shifts of +0.004, -0.050 and -0.004 mV, all under the 0.1 mV bound. The wake transient at
slow ran in about 40 s with these settings.

Run: `signoff sim signoff/orrtrimwake.toml gmin_check --corner tt,slow,fast`, on the first cut
of the reference (72-segment chain, M2 w=28 l=1, M3 w=1 l=4), schematic. The bench prints
vref_gmin_shift_mv and vout_gmin_shift_mv; no row judges them, and they are rerun after every
change of the reference.

## Second failure, with the thick-oxide tree

With the fourth cut of the reference (thick-oxide tree, notes/vref-junctions.md) and its drawn
core extracted, the same bench moved VREF by +0.627 mV at slow when gmin dropped from 1e-16 to
1e-17 S (VOUT +1.12 mV). tt and fast moved less than 0.01 mV.

Cause: an off pfet_g5v0d10v5 or nfet_g5v0d10v5 0.42/4 leaks 0.05-0.06 fA at ss, 0 C, so the
tree's unselected nodes are held by little more than gmin itself (1e-16 S across 0.4 V is
0.04 fA), and their levels set what leaks into PW next to a ladder of tens of femtoamperes.

Fix: gmin and abstol at 1e-17 in both configurations (signoff/orrtrimwake.toml and
signoff/vref.toml) and in the off-configuration block deck benches/vref_dc.sp. Scratch copies of
the bench at slow gave these shifts for a tenfold drop.

| gmin and abstol | VREF shift for gmin / 10 |
|---|---|
| 1e-16 | +0.627 mV |
| 1e-17 | +0.032 mV |
| 1e-18 | +0.0075 mV |

benches/gmin_check.sp now steps from 1e-17 to 1e-18 and prints vref_gmin_move_mv, the size of
the shift, which the project's own row gmin_independence holds under 0.1 mV at every corner.
`signoff sim signoff/orrtrimwake.toml gmin_check --corner tt,slow,fast`: 0.0005 mV (tt),
0.032 mV (slow), 0.0003 mV (fast).
