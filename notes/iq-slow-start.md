# Power-down current at slow from an unstarted reference

## Failure

Bench iq at slow printed ipd_na = 2.17 nA and iq_ua = 24.5 uA, against 0.091 nA and 51.6 uA in
the sign-off run on 356e7a6. Its log shows the operating point failing dynamic gmin, true gmin
and source stepping, followed by "Transient op finished successfully". That transient op left
VREF of both rails at 18.5 mV and VMID at 47 mV, with 107 uA drawn from VDD at time zero. The
reference at slow settles in tens of seconds (section 5 of the datasheet), so the 200 us record
never reached the power-down state it was meant to average, and no error was raised. tt and
fast converged. The second transient at 70 C and 1.95 V converged at slow as well (VREF
0.640 V) and gave 1.68 nA.

## Cause

The deck used Sparse with its default pivot threshold. The ladder taps of the reference sit on
a few pS at ss, 0 C, which is the same round-off failure that ldo.py avoids in the command
benches with KLU and pivrel=1. The wire loads that plain decks hang since 8ff059d changed the
matrix enough to expose it at slow.

## Fix

benches/iq_macro.spice, which iq and iq_syn both include, sets `.options klu` and
`.option pivrel=1`. An operating point alone on the deck's netlist at slow converged with either
option and gave 0.0907 nA (pivrel=1), 0.0916 nA (KLU) and 0.0916 nA (both), with VREF at
0.633 V. With both options the bench gives the figures below, and no corner's log holds a
failed stepping or a transient op. The slow run takes 300 to 380 s in place of 91 s.

| figure | tt | slow | fast |
|---|---|---|---|
| ipd_na (nA) | 0.740 | 0.0907 | 15.5 |
| ipd_hot_na, 70 C, 1.95 V (nA) | 4.08 | 1.68 | 15.5 |
| iq_ua (uA) | 63.7 | 51.6 | 80.9 |
| iq_both_ua (uA) | 127.4 | 103.2 | 161.7 |

Run: `signoff sim signoff/orrtrimwake.toml iq --corner CORNER --samples 0`, every block
extracted, on 4e6d895.
