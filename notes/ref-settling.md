# Reference settling after power-on and trim steps

## Figures

Bench ref_start holds the whole macro with EN low. It ramps VDD from 0 V in 10 us with every
node at 0 at the reset code 8, and then steps the code from 0 to 15 and from 15 to 0 on a
settled reference. VREF counts as settled within 1% of its operating point at the same corner
and code, and PW within 1% of VMID (a sixth of a tap step), because PW's own operating point is
0 V at code 15. Times of the trim steps count from the step.

Run: `signoff sim signoff/orrtrimwake.toml ref_start --corner tt,slow,fast` on the fourth cut
of the reference, schematic.

| event | tt, VREF | tt, PW | slow, VREF | slow, PW | fast, VREF | fast, PW |
|---|---|---|---|---|---|---|
| power-on, code 8 | 0.12 s | 0.32 s | 12.1 s | 32.6 s | 2.9 ms | 3.6 ms |
| code 0 -> 15 | 15 ms | 6 us | 0.11 s | 10 us | 1.5 ms | 5 us |
| code 15 -> 0 | 17 ms | 56 ms | 1.53 s | 5.46 s | 0.9 ms | 0.5 ms |

The sign-off run on commit 2a6dd36, with the reference extracted from its layout and gmin at
1e-17, gave 11.7 s and 34.1 s at slow after power-on and 1.61 s and 5.77 s after the step from
code 15 to 0, within a few percent of the schematic.

The longest settling is at slow after power-on. Before PW reaches its tap, M2's body is
biased further back than at its operating point, so VREF overshoots and returns only as PW
climbs. PW rises through the selected tap, which carries femtoamperes at ss, 0 C, onto the
3.2 pF body hold capacitor. A code step toward code 15 is fast, because the tap nearest VSS is
VSS itself.

## Attempts to shorten the power-on at slow

Each run replaced the reference in the ref_start bench at slow; the junction margins came from
the vref_body bench at tt, slow and fast.

| change | VREF / PW power-on, slow | result |
|---|---|---|
| ladder w=2 (2x the current) | 17.3 s / > 20 s | slower: the wider ladder lowers VMID, and with it every tap's drive |
| ladder w=4 | 17.1 s / > 20 s | slower, for the same reason |
| ladder pfet_01v8_lvt l=0.35 | 0.15 s / 0.53 s | the ladder clamps VMID at tt and fast: range 89 mV (tt) and 46 mV (fast), untrimmed -118 and -432 mV at VOUT |
| hold 30x30 um | 4.7 s / 17.2 s | power-on margin 0.05 mV at slow, too thin for the extraction |
| hold split, 34x34 um to VSS and 20x20 um to VMID | 0.17 s / 15.5 s | power-on margin 0.07 mV at slow |
| hold split, 28x28 um to each | 6.3 s / > 20 s | power-on margin -2.5 mV at slow |

None was kept. The 40x40 um hold to VSS stays, and the slow power-on time is a figure of the
design that the logic must wait for.
