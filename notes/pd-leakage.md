# Power-down leakage at the fast corner

## 1. Design

With EN low, ENBI sits at VDD and ENI at VSS. The bias and the amplifier are held off, the pass
gate is pulled to VDD and VOUT to VSS. What remains is the reference, which stays on, and the
subthreshold leakage of every device that has the supply across it while off. At fast (ff,
1.95 V, 70 C) two devices carried almost all of it: the enable buffer's ENI pull-up xp2
(w=4 l=0.15), with ENBI at VDD on its gate and ENI at VSS on its drain, and the pass device
(w=500 l=0.18), with VSG = 0 and the full supply from VDD to VOUT.

Both devices now have longer channels:

| cell | device | before | after | reason |
|---|---|---|---|---|
| enbuf | xp2 | w=4 l=0.15 nf=2 | w=2 l=0.5 nf=1 | 99 nA off leakage at fast |
| passfet | xpass | w=500 l=0.18 nf=50 | w=620 l=0.19 nf=62 | 29 nA off leakage at fast |

The pass device's off leakage at fast falls steeply just above L=0.18. A 10 um device at
VSG = 0 and VSD = 1.95 V was simulated alone, and its leakage and drive are listed below.

| L (um) | off leakage, fast (pA/um) | at VSG = 0.1 V, fast (nA/um) | drive at VSG 1.15 V, VSD 0.4 V, slow (uA/um) |
|---|---|---|---|
| 0.18  | 52.6 | 0.468 | 10.0 |
| 0.185 | 20.0 | 0.200 | 8.7 |
| 0.19  | 8.3  | 0.087 | 8.1 |
| 0.2   | 2.2  | 0.023 | 7.2 |

The width was scaled with the drive at slow, so 5 mA still needs VSG of about 1.15 V at 1.6 V,
0 C. At L=0.19 and W=620 the gate area grows by 31%. L=0.2 would need W=700 (56% more gate
area) for a further 3.5 nA, and the extra gate load falls on wake, phase margin and the load
release. At GATE = VDD - 0.1 V the new pass device conducts about 54 nA at fast, far below the
divider's 29 uA bleed.

The second stage of the enable buffer drives only small gates and 15 fF of wire on ENI. With
50 fF on ENI at slow, ENI crosses mid-supply 1.4 ns after ENBI falls, against 0.4 ns at
L=0.15. The leakage of bias and ea is below 0.04 nA at every corner and was not changed.

## 2. Power-down current by block

The split comes from a copy of the iq bench's deck as signoff wrote it, with a 0 V source in
the VDD wire of every device tied to VDD and one in the reference's supply. An operating point
with EN low gave the totals below, which match the bench's transient average (ipd_na) to four
digits. The vref figure is the extracted reference, and its share is not changed here. The
figures in nA are listed below.

| block | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| enbuf           | 0.846  | 0.0008 | 0.0029 | 0.0002 | 98.59  | 0.0066 |
| passfet, xpass  | 0.125  | 0.066  | 0.0087 | 0.0056 | 28.63  | 5.017  |
| passfet, clamps | 0.0004 | 0.0004 | < 0.0001 | < 0.0001 | 0.0078 | 0.0078 |
| ea              | 0.0031 | 0.0031 | 0.0005 | 0.0005 | 0.0199 | 0.0199 |
| bias            | 0.0009 | 0.0009 | 0.0001 | 0.0001 | 0.0138 | 0.0138 |
| vref            | 0.295  | 0.295  | 0.039  | 0.039  | 2.285  | 2.285  |
| iq.ipd_na       | 1.269  | 0.365  | 0.051  | 0.045  | 129.55 | 7.35   |

At fast the power-down current is now 7.35 nA, of which the reference draws 2.3 nA and the pass
device 5.0 nA. The same bench at fast with VDD at 1.6 V (`--at vdd=1.6`) gives 5.56 nA.

## 3. Rows

Every run below is `signoff sim signoff/orrtrimwake.toml BENCH --corner CORNER --samples 0`
on the schematic with the extracted reference. The before column is the same command on a copy
of the tree with only enbuf and passfet reverted. The figures are listed below.

| figure | row | corner | before | after |
|---|---|---|---|---|
| iq.ipd_na | pd_current, <= 40 nA, tt | tt | 1.27 | 0.37 |
| iq.ipd_na | | slow | 0.051 | 0.045 |
| iq.ipd_na | | fast | 129.6 | 7.35 |
| iq.iq_ua | quiescent_current, <= 80 uA, tt | tt | 59.08 | 59.08 |
| iq.iq_ua | | slow | 47.91 | 47.91 |
| iq.iq_ua | | fast | 75.14 | 75.14 |
| wake.settle_us | wake_settle, <= 5 us | tt | 1.119 | 1.134 |
| wake.settle_us | | slow | 1.655 | 1.674 |
| wake.settle_us | | fast | 0.734 | 0.746 |
| wake.vout_err_mv | function_tt, <= 12 mV | tt | 2.24 | 2.25 |
| wake.vout_err_mv | function, <= 36 mV | slow | 10.69 | 10.69 |
| wake.vout_err_mv | | fast | 10.08 | 10.12 |
| stability.pm_deg | phase_margin, >= 45 deg | tt | 85.4 | 84.0 |
| stability.pm_deg | | slow | 88.7 | 87.7 |
| stability.pm_deg | | fast | 80.7 | 78.7 |
| psrr.psrr_db | psrr_100k, >= 24 dB | tt | 35.42 | 35.40 |
| psrr.psrr_db | | slow | 35.03 | 34.97 |
| psrr.psrr_db | | fast | 35.14 | 35.16 |
| regulation.err_mv | regulation, <= 36 mV | slow | 13.52 | 13.51 |
| regulation.err_mv | | fast | 10.54 | 10.55 |

Every row holds. The printed figures of the stability bench that no row judges moved as
follows. The phase margin at 0 mA fell by about 3 degrees (56.3 at tt, 62.1 at slow and 50.3 at
fast, still above the 45 degree aim of notes/no-load-margin.md). The peak on a 5 to 0 mA load
release grew by about 14 mV (128.9 mV at tt, 137.6 mV at slow, 122.6 mV at fast), because the
loop takes longer to pull the larger gate up. The worst gain margin over 0.1-5 mA is 10.40 dB
(tt), against 10.46 dB before.
