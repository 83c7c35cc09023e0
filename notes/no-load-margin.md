# Phase margin at no load

## 1. Design

At 0 mA the pass device carries only the divider's bleed. With the 200 kOhm divider (nine w=1
l=66 units, 6 uA) the pass device's gm is small, the output pole and the pair formed by GATE and
VOUT move down, and the loop had about 25 degrees of phase margin at 0 mA. The phase-margin row
starts at 0.1 mA, but the regulation row runs at 0 mA, so 45 degrees at 0 mA is the aim.

The divider is now nine w=2 l=27 units (~41 kOhm, 29 uA at tt) with a 24x24 um feed-forward
capacitor, so the bleed alone keeps the pass device in the range where the loop has its margin.
The ratio (5/9) and so the trim are unchanged. The margin at 0 mA is 53 degrees or more at every
corner, at the cost of 23 uA of quiescent current at tt.

## 2. Cause

A DC sink added at the output of the stability bench's deck (scratch copies, old divider, code 8)
showed that the margin at no load is set by the pass current alone. The phase margin with an
extra sink at 0 mA is listed below.

| extra sink | tt | slow | fast |
|---|---|---|---|
| 0 | 26.5 deg | 28.9 deg | 24.6 deg |
| 5 uA | 35.4 deg | 40.3 deg | 31.0 deg |
| 10 uA | 42.4 deg | 48.8 deg | 36.3 deg |
| 20 uA | 53.2 deg | 61.0 deg | 45.1 deg |
| 30 uA | 60.9 deg | 68.7 deg | 52.1 deg |

Fast needs the most, about 20 uA beyond the old bleed for 45 degrees.

## 3. What was tried

Two forms fit the spare quiescent current (36 uA used of 80 at tt). An EN-switched resistor or
current sink on VOUT adds the current and nothing else. A stiffer divider adds the same current,
needs no switch because VOUT is held at VSS in power-down, and also lowers the divider's noise
and raises the pole of the amplifier's input gate on FB. The stiffer divider was chosen.

The divider was scaled on scratch copies of the stability bench's own deck at the trimmed code
(divider replaced in the copied cells, the rest unchanged). The results are listed below, as
worst over the three corners.

| units | Cff | bleed at fast | margin at 0 mA | margin 0.1-5 mA | gain margin 0.1-5 mA |
|---|---|---|---|---|---|
| w=1 l=66 (landed) | 11x11 um | 6.9 uA | 24.1 deg | 73.6 deg | 10.44 dB |
| w=1 l=16.5 | 22x22 um | 26.1 uA | 48.2 deg | 80.2 deg | 10.35 dB |
| w=1 l=13 | 11x11 um | 32.6 uA | 49.6 deg | 76.5 deg | 10.68 dB |
| w=1 l=13 | 24.6x24.6 um | 32.6 uA | 53.4 deg | 81.0 deg | 10.30 dB |
| w=1 l=13 | 30x30 um | 32.6 uA | 55.2 deg | 83.4 deg | 9.36 dB |
| w=1 l=11 | 27x27 um | 37.9 uA | 57.2 deg | 81.8 deg | 10.20 dB |
| w=2 l=27 (kept) | 24x24 um | 32.9 uA | 53.3 deg | 80.7 deg | 10.46 dB |

Keeping R1 Cff at the old ~21 ns (Cff scaled with 1/R1) gives the best balance of phase and
gain margin. The w=2 l=27 unit has the resistance of w=1 l=13.5 and about the area, and so the
mismatch, of the old w=1 l=66 unit.

## 4. Results

The figures below come from `signoff sim signoff/orrtrimwake.toml stability psrr noise
supply_step bias_start iq wake regulation --corner CORNER` at tt, slow and fast, with the
benches at their own trimmed codes (7, 14 and 2), schematic. The before columns hold the landed
divider at the same codes: the stability figures from the bench itself before the change, the
others from copies of the benches' decks with the divider swapped back.

| figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| pm_0ma_deg | 26.4 | 59.4 | 29.8 | 65.1 | 24.1 | 53.3 |
| pm_deg (row phase_margin) | 79.9 | 85.4 | 84.3 | 88.7 | 73.6 | 80.7 |
| gm_db, 0.1-5 mA | 10.49 | 10.46 | 10.70 | 10.52 | 10.44 | 10.55 |
| ugf_mhz at 1 mA | 1.63 | 1.65 | 1.24 | 1.25 | 2.14 | 2.17 |
| release_peak_mv, 5 -> 0 mA in 100 ns | +125.4 | +114.8 | +133.2 | +123.4 | +120.4 | +109.4 |
| release_settle_us, back within 1% | 2.79 | 0.84 | 3.70 | 1.10 | 2.06 | 0.64 |
| iq_ua, no load | 36.0 | 59.1 | 28.4 | 47.9 | 47.7 | 75.2 |
| psrr_db at 100 kHz | 37.0 | 35.8 | 37.2 | 35.4 | 36.3 | 35.6 |
| vn_uvrms | 161.2 | 155.5 | 169.1 | 163.1 | 157.9 | 152.7 |
| vout_step_mv, 1.6 -> 1.95 V step | 7.0 | 9.1 | 7.2 | 9.7 | 7.1 | 9.0 |

After a load release the pass device turns off and only the bleed discharges the 100 pF, so the
recovery is about five times faster with the new divider. The quiescent-current row is judged
at tt only (59.1 uA of 80). At fast the macro draws 75.2 uA, which no row judges. Every locked
row that these benches judge held at its corners (wake_settle 1.65 us worst, regulation 12.0 mV
worst, phase margin 80.7 degrees worst, psrr_100k 35.4 dB worst). The stretch row noise is still
missed at tt (155.5 uVrms against 150). The supply rejection fell by up to 1.8 dB and the VOUT
step on a supply step grew by about 2 mV.

## 5. Outcome

Kept. The phase margin at 0 mA is 53.3 degrees worst (fast), above the 45 degree aim, and it is
printed as stability.pm_0ma_deg beside the load-release figures, outside the row.
