# First measurement: trim range, steps and spread at VOUT

## Run

`signoff sim signoff/orrtrimwake.toml trim --corner tt,slow,fast -j 5` on the first cuts of
every block (reference with the 72-segment native chain, M2 w=28 l=1, M3 w=1 l=4), whole
circuit as transistors, schematic with estimated wire loads, 27 C, 1 mA, at each corner's
supply. Each corner ran nominal and with the 20 fixed-seed mismatch samples of the row
trim_residual_mc. The figures below are read from the bench's printed figures of those 63 runs.

## Result

The table gives the untrimmed error at the reset code 8, the trim range (code 15 less code 0)
and the largest step between adjacent codes, all at VOUT.

| corner | untrimmed, nominal | untrimmed, 20 samples | sigma | range | largest step, nominal / samples | worst trimmed residual |
|---|---|---|---|---|---|---|
| tt   | +8.6 mV  | -24.2 to +30.1 mV | 14.1 mV | 122-130 mV | 9.6 / 13.6 mV | 5.1 mV |
| slow | -51.3 mV | -84.8 to -29.4 mV | 14.4 mV | 119-126 mV | 9.3 / 13.3 mV | 25.2 mV |
| fast | +62.1 mV | +30.0 to +83.2 mV | 13.8 mV | 126-133 mV | 9.9 / 13.7 mV | 9.7 mV |

Every code sequence rose monotonically (60 of 60 samples, and the three nominal runs).

## Against the plan's budget

- Spread: the untrimmed error stays inside +/-105 mV (worst -84.8 mV at slow). Met.
- Steps: every step is under 15 mV (worst 13.7 mV). Met, with little margin under mismatch.
- Range: about 125 mV, but it must cover the whole spread, about 170 mV from the slow to
  the fast extreme. Code 15 at slow reaches only +55 mV above code 8, so three slow samples
  can't be trimmed within 12 mV (worst residual 25.2 mV). Missed.
- Mismatch: sigma of about 14 mV at VOUT against 5.4 mV from the reference block alone
  (benches/vref_dc.sp, 2.7 mV at VREF). The error amplifier's input offset is the larger part.

## Next steps

The amplifier's offset is reduced by larger and longer matched devices, and the reference is
reworked for a wider range and a flatter temperature coefficient. The row trim_residual_mc stays
on the pending list until those land.

## Measurement after the second amplifier cut and the third reference cut

Same bench and command (`signoff sim signoff/orrtrimwake.toml trim --corner slow,fast,tt`),
with the amplifier's larger matched devices (notes/ea-second-cut.md), the reference at its
zero-TC level of 0.670 V (notes/vref-third-cut.md) and the divider at 5/9.

| corner | untrimmed, nominal | untrimmed, 20 samples | sigma | range | largest step, nominal / samples | codes used | worst trimmed residual |
|---|---|---|---|---|---|---|---|
| tt   | +7.2 mV  | -8.3 to +19.4 mV  | 6.1 mV | 138-146 mV | 11.0 / 17.7 mV | 6-9   | 5.5 mV |
| slow | -54.5 mV | -69.8 to -42.2 mV | 6.2 mV | 134-142 mV | 10.1 / 16.7 mV | 14-15 | 4.7 mV |
| fast | +61.5 mV | +46.5 to +73.2 mV | 5.9 mV | 141-149 mV | 11.4 / 17.7 mV | 2-3   | 6.5 mV |

Every sample is monotonic and trims within 12 mV. The spread stays inside +/-105 mV. The range
now covers it with one spare code at slow (code 15 unused by most samples) and two at fast. The
largest step under mismatch, 17.7 mV, is over the plan's 15 mV step budget, because the
narrower ladder PMOS of the third cut run in weak inversion and their threshold mismatch sets
the tap spacing. The row itself (12 mV residual) holds, since half of the largest step is under
it.

## After the third amplifier cut

The whole sign-off run on commit 3c0a087 (`signoff run signoff/orrtrimwake.toml`, schematic)
gave, from the trim bench's printed figures:

| corner | untrimmed, nominal | untrimmed, 20 samples | sigma | range | largest step, nominal / samples | codes used | worst trimmed residual |
|---|---|---|---|---|---|---|---|
| tt   | +7.1 mV  | -1.9 to +16.3 mV  | 5.3 mV | 137-146 mV | 11.0 / 17.7 mV | 6-8   | 5.6 mV |
| slow | -54.6 mV | -63.2 to -45.4 mV | 5.3 mV | 134-142 mV | 10.1 / 16.8 mV | 13-15 | 5.9 mV |
| fast | +61.5 mV | +52.3 to +70.2 mV | 5.1 mV | 141-149 mV | 11.4 / 17.7 mV | 1-3   | 6.4 mV |
