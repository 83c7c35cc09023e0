* ==============================================================================
* cref.spice  reference hold capacitor on VREF
* ==============================================================================
.subckt cref VREF VSS

* 12 units of 30 x 30 um, ~1.85 pF each: ~22 pF, repeated rather than m= so
* each unit is its own device for layout and mismatch
xunit0  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit1  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit2  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit3  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit4  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit5  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit6  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit7  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit8  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit9  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xunit11 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cref
