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
