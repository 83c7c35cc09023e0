# vref third cut: VREF at the stack's zero-TC level

## Sizes

The native chain is unchanged (72 x nfet_03v3_nvt w=2 l=0.9). M2 is 84/2 in 12 fingers of
7 um. M3 is four nfet_01v8 0.42/16 in series with every gate at VMID. The ladder PMOS are
w=1 l=0.15 (w=2 before). The tree and the inverters are unchanged. VREF at code 8 (tt,
27 C, 1.8 V) is 0.6704 V; the feedback divider is to be ratioed to this level.

## Level chosen from the measured temperature coefficient

Runs of the exploration harness (tt/ss/ff, 0/27/70 C at 1.8 V, at the code nearest the tt
code-8 level) show two droops that move in opposite directions with the level. ss trims to
code 15 (M2's body at VSS) and droops when cold; ff trims to code 2-3 and droops when hot.

| level (tt, code 8) | sizes | ss, code 15, 0 C | ff, low code, 70 C |
|---|---|---|---|
| 0.645 V | M2 42/2, one M3 0.42/16, ladder w=2 | -3.7 mV | -14.4 mV |
| 0.670 V | M2 84/2, 4 x M3, ladder w=2 | -6.6 mV | -8.6 mV |
| 0.670 V | M2 84/2, 4 x M3, ladder w=1 (this cut) | -6.6 mV | -6.0 mV |
| 0.678 V | M2 63/2, 4 x M3, ladder w=1 | -7.2 mV | -5.1 mV |
| 0.688 V | M2 42/2, 4 x M3, ladder w=2 | -8.1 mV | -6.4 mV |

0.670 V is the lowest level run that holds +/-7 mV at all three corners. The window
between the two droops is narrow: about 0.668-0.676 V with this ladder.

## Failures met

Longer M3 did not raise VMID. A single 0.42/32 gave VMID 0.410 V against 0.407 V at
0.42/16, because the longer device has a lower threshold in the kit. Fix: four 0.42/16 in
series keep the threshold of the L = 16 device, which raises VMID to 0.45 V (range 74 -> 79 mV).

Narrow fingers on M2 did not shrink the corner spread. 42 um as 100 fingers of 0.42 um was
meant to follow the larger threshold shift of narrow devices (+25 mV at ss against +15 mV).
VREF at ss, code 8 still fell by 37 mV, and the cell became more PTAT at a given level.
Dropped.

ff drooped at 70 C because of the ladder. The ladder draws from VMID beside M3, and its
share grows with temperature. Halving its width moved ff at 70 C from -8.6 to -6.0 mV.
That closes the temperature row, but it costs the leakage ratio and the mismatch step
(below).

## Still open

- Range. At code 8, ss sits 35 mV below the target and ff 30 mV above it. In this cut
  the 16 codes span 77-81 mV. At ss, code 15 is only +0.5 mV above the target (-6.0 mV at
  0 C, 1.6 V), so ss mismatch samples below the target have no code left. Covering the
  spread, 3 sigma of the reference and +/-8 mV of amplifier offset, plus a spare step at
  each end, needs about 65 + 2 x (3 x 4.0 + 8) + 12 = 117 mV. With steps of at most 7.5 mV,
  16 codes give at most about 100 mV. So the budget cannot be met by range alone: the
  corner spread at code 8 has to shrink, or the trim has to grow past 16 codes.
- Leakage ratio. At ff, 70 C, 1.95 V the ladder carries 347 pA. The tree puts 7.5 pA into
  the selected tap at code 7 (46x), 5.0 pA at code 0 (71x) and 2.2 pA at code 15 (157x).
  The excess follows M2's junctions. The ladder at w=2 gives about 2x the ratio but fails ff
  at 70 C (-8.6 mV). A smaller M2 at shorter L (for example 42/1) would halve the junction
  but has not been run.
- Mismatch step. The w=1 ladder PMOS run at about 28 mV VSG in weak inversion, so their
  threshold mismatch sets the tap spacing. Over 60 samples (tt_mm, ss_mm, ff_mm, seeds
  1-20) the largest step is 10.8 mV at VREF (8.35 mV in the second cut with w=2), against
  7.5 mV. Every sample is monotonic. The sigma of VREF at code 8 is 3.9-4.0 mV. At ss_mm the
  worst sample stays 5.2 mV below the target at code 15. A ladder of longer PMOS at the
  same current (wider and longer) is the next step, since the mismatch of a weak-inversion
  tap goes as 1/sqrt(WL).
