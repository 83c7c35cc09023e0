* ==============================================================================
* passfet.spice  pass device with power-down clamps
* ==============================================================================
.subckt passfet VDD VSS ENI ENBI GATE VOUT

* pass device
* L=0.19: off leakage at VSG=0 (fast, 70 C, 1.95 V) is 8 pA/um against 53 pA/um at L=0.18,
* whose 29 nA was most of the power-down current at fast. L=0.15 leaked 108 pA/um at tt.
* W=660 keeps 5 mA at VSG ~1.14 V (ss, 0 C, 1.6 V, VSD 0.4 V), so GATE stays >= 0.45 V
* with the drawn source and drain resistance (about 12 mV at 5 mA), which extraction leaves out
xpass VOUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=660 l=0.19 nf=66 ad=95.7 as=98.6 pd=679.14 ps=699.72

* power-down clamps
xpu  GATE ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds pass gate at VDD in PD
xpd  VOUT ENBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~30 uA at 1.2 V: 100 pF discharged in ~4 us

.ends passfet
