* ==============================================================================
* fixture.spice  bench-only load and enable driver
* ==============================================================================

* load capacitor
* four units of 111.8 x 111.8 um at 2 fF/um^2: 100 pF at typical
.subckt load_cap OUT VSS
xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
xc4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
.ends load_cap

* enable driver
* two inverters on the bench supply: a real source impedance and a sub-ns edge on EN
.subckt en_driver VDD VSS IN OUT
xp1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends en_driver
