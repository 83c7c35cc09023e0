* ==============================================================================
* enbuf.spice  enable buffer for the macro's block enables
* ==============================================================================
.subckt enbuf VDD VSS EN ENI ENBI

* first stage, the only load on EN
xp1  ENBI EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one gate load on the pin
xn1  ENBI EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second stage, drives every ENI gate
* xp2 is off in power-down with the whole supply across it. At L=0.15 it leaked 99 nA at
* fast, 70 C, 1.95 V, and L=0.5 takes that below 1 nA.
xp2  ENI  ENBI VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ENI fans out to bias, ea, passfet
xn2  ENI  ENBI VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends enbuf
