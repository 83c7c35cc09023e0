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
