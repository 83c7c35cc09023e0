* ==============================================================================
* passfet.spice  pass device with power-down clamps
* ==============================================================================
.subckt passfet VDD VSS ENI ENBI GATE VOUT

* pass device
* L=0.18: off leakage at VSG=0, VSD=1.8 V (tt, 27 C) is 0.08 pA/um against 108 pA/um at L=0.15,
* whose 43 nA alone broke the power-down row
* W=500: 5 mA at VSG ~1.15 V (ss, 0 C, 1.6 V, VSD 0.4 V), so GATE stays >= 0.45 V
xpass VOUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1

* power-down clamps
xpu  GATE ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds pass gate at VDD in PD
xpd  VOUT ENBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~30 uA at 1.2 V: 100 pF discharged in ~4 us

.ends passfet
