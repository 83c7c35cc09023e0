# Output noise of the loop: the cascode bias through Cc

## Cause

Row noise (100 Hz to 1 MHz, 1 mA, tt) stood at 155.5 uVrms against 150 uVrms. A scratch copy of
bench noise's deck (tt, code 7, extracted reference) with a summary of each device's integrated
contribution gave the bias cell's diode xm1 83 uVrms, its mirror xm3 and xm4 49 uVrms each, the
amplifier's folding sinks 48 uVrms each and the bias resistor 33 uVrms. An ideal 100 pF placed
on one node at a time showed which node carries the bias cell's noise into the loop.

| node with 100 pF | noise (uVrms) |
|---|---|
| none | 155.0 |
| bias NBIAS | 100.2 |
| bias PBIAS | 110.4 |
| amplifier IB | 95.1 |
| amplifier BN (sink bias) | 164.8 |
| amplifier BC (cascode bias) | 91.6 |

Noise on BC moves both fold nodes, since each cascode's source follows its gate. Only FOLDN
carries Cc (2.8 pF to VOUT), so the fold node's noise drives a current s Cc v(BC) through the
cascode into GATE. On FOLDP no such current flows, and the load mirror has nothing to cancel.

## Attempts

| change | tt noise (uVrms) | why not kept |
|---|---|---|
| 5 pF MIM on BC | 103.4 | BC charges from 2 uA, so wake_settle at slow rose from 1.67 us to 4.50 us |
| 1 MOhm from BC to the cascode gates, 1 pF on the gates | 143.8 | the resistor's own noise (4kTR) takes the place of the bias cell's |
| RC of 200 kOhm and 5 pF on xpc's gate | 141.6 | the same |
| 2.8 pF MIM from FOLDP to VSS (Cc's twin) | 98.1 | phase margin at 0 mA and fast fell from 50.3 to 43.7 degrees |
| 2.45 pF twin | 101.2 | 44.4 degrees at 0 mA, fast |
| 2.05 pF twin (32 x 32 um) | 106.7 | kept |
| 1.8 pF twin | 110.9 | less noise cancelled for 0.5 degree more |

The twin sends the same current s C v(BC) through the other cascode, so the load mirror
subtracts it at GATE. It also puts a pole at FOLDP in the mirror's half of the signal path,
which costs phase margin where the output pole is lowest (0 mA). The 0 mA margin is a project
aim of 45 degrees (notes/no-load-margin.md), so the twin is 0.7 Cc.

## Result

With the 2.05 pF twin, scratch runs of the schematic loop with the extracted reference gave the
figures below. Quiescent and power-down current are unchanged.

| figure | tt | slow | fast |
|---|---|---|---|
| noise (uVrms) | 106.7 | 111.0 | 108.0 |
| phase margin, 0.1-5 mA (deg) | 77.4 | 80.8 | 72.4 |
| phase margin at 0 mA (deg) | 50.6 | 56.0 | 45.2 |
| wake_settle (us) | | 1.72 | |
| psrr_100k (dB) | | | 35.4 |

The project's aim of 100 uVrms is not reached with 45 degrees kept at 0 mA.
