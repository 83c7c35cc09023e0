# vref second cut: temperature coefficient against VREF level

## Sizes

The native chain is unchanged (72 x nfet_03v3_nvt w=2 l=0.9). M2 is now 168/2 in 24 fingers
of 7 um and M3 is 0.42/16. The ladder and the tree are unchanged.

## The stack reaches zero TC only near 0.65 V

In weak inversion each diode obeys dVGS/dT at fixed current = -(E_i - VGS_i)/T, with E_i the
0 K extrapolation of its VGS. For nfet_01v8 at L >= 1 um, E_i is 0.73-0.75 V for every width
(gm/ID scan of the kit at 1 nA per square, tt, 0-70 C). The native's current rises by
c = dln(I)/dT = 0.030/K at VGS = 0, VSB = 0.6 V for W >= 0.8 um. The stack is flat when

    VGS2 + VGS3 = E2 + E3 - T c (n2 + n3) Vt

so the zero-TC level is fixed by the device types, not by W/L ratios. The ratios only choose
where on the line the cell sits. Runs with the wide native give zero TC at 0.65-0.72 V. Short
diodes raise E_i (0.84 V at l=0.15), so they move the level the wrong way.

A narrow native raises c (0.037/K at W = 0.5 um, 0.042/K at 0.42 um), which brings the
zero-TC level down to about 0.59 V. Its threshold also moves 2.2x as far over corners as the
wide native's, so VREF at code 8 moved by -83 mV (ss) and +72 mV (ff), against a trim range
of about 50 mV. That cannot be trimmed, so the wide native stays.

With the wide native and VREF held near 0.61 V at code 8 (the divider and the amplifier's
input range need 0.600 V +/-15 mV), the cell is left with a CTAT slope of about
-0.3 mV/K above 27 C at tt. The 0 to 70 C budget of +/-7 mV at VREF is missed.

## Attempts on the temperature coefficient (tt, 27 C, 1.8 V, code 8 unless said)

The three recorded attempts are listed below with their best figures.

| attempt | sizes | VREF | 0 C | 70 C | corners at code 8 |
|---|---|---|---|---|---|
| weaker diodes | M2 1/4, M3 1/4 | 0.711 V | -2.8 mV | -1.8 mV | not run, VREF 110 mV high |
| narrow native | chain 16 x 0.5/0.9, M2 4/1 | 0.594 V | -1.2 mV | -6.0 mV | ss -83, ff +72 mV |
| long diodes, strong M2 | M2 168/2 nf=24, M3 0.42/16 | 0.609 V | +3.7 mV (code 6) | -13.4 mV (code 6) | ss -35, ff +28 mV |

The third is the second cut. Its range (74 mV) leaves a spare code at every corner, which the
first cut did not have at ss.

## Ladder current against the tree with the large M2

At ff, 70 C, 1.95 V the ladder carries 414 pA. The current into the selected tap rose from
3.8 pA to 12.8 pA at codes 7 and 8 (2.1 pA at code 15), so the ratio fell from 88x to 32x. The
extra current follows the size of M2, whose body is the tree's output. The ladder cannot
simply be widened, because it already takes 14% of the stack current at ff, 70 C, and its
share grows faster with temperature than the chain's current, which is the larger part of
the extra CTAT slope at ff (-20 mV at 70 C against -13 mV at tt). A smaller M2 at shorter L
brings the junction back but raises VREF, as above. This stays open.

## Steps under mismatch

With the larger VMID the steps grow with the range. The largest step over 60 samples
(tt_mm, ss_mm, ff_mm, seeds 1-20) is 8.35 mV at VREF, above the 7.5 mV aimed for. Every
sample still trims to within 3.0 mV of 0.600 V and every sample is monotonic. The trimmed
codes span 5-7 (tt_mm), 13-15 (ss_mm) and 0-3 (ff_mm), so samples at code 15 or code 0 have
no spare step. The corner spread at code 8 (ss -35 mV, ff +28 mV) plus 3 mV of mismatch
sigma needs about 10 mV more range than the 74 mV here.
