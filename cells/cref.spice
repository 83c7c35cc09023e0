* ==============================================================================
* cref.spice  reference hold capacitor on VREF
* ==============================================================================
.subckt cref VREF VSS

* 12 units of 31 x 31 um, ~1.97 pF each: ~23.6 pF, and 20.9 pF at the low-cap corner
* (30 x 30 um gave 19.6 pF there). Repeated rather than m= so each unit is its own device
* for layout and mismatch
xunit0  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit1  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit2  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit3  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit4  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit5  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit6  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit7  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit8  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit9  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xunit11 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends cref
