* ==============================================================================
* passfet.spice  pass device with power-down clamps
* ==============================================================================
.subckt passfet VDD VSS ENI ENBI GATE VOUT

* pass device
* W=400 L=0.15: 5 mA at VSG ~1.1 V (ss, 0 C, 1.6 V, VSD 0.4 V), so GATE stays >= 0.45 V
* for the folded-cascode output; subthreshold leakage at VSG=0.1 V (ff, 70 C) ~0.1 uA
xpass VOUT GATE VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=40 ad=58 as=61 pd=412 ps=433

* power-down clamps
xpu  GATE ENI  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds pass gate at VDD in PD
xpd  VOUT ENBI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ~30 uA at 1.2 V: 100 pF discharged in ~4 us

.ends passfet
