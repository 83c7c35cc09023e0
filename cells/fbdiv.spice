* ==============================================================================
* fbdiv.spice  feedback divider, VOUT to FB near 0.6 V
* ==============================================================================
.subckt fbdiv VOUT FB VSS

* four equal units a side (w=1 l=75, ~25 kOhm each): R1 = R2 ~100 kOhm, 6 uA bleed at 1.2 V
* R1, VOUT to FB
xr1a VOUT n1  VSS sky130_fd_pr__res_high_po w=1 l=75
xr1b n1   n2  VSS sky130_fd_pr__res_high_po w=1 l=75
xr1c n2   n3  VSS sky130_fd_pr__res_high_po w=1 l=75
xr1d n3   FB  VSS sky130_fd_pr__res_high_po w=1 l=75

* R2, FB to VSS
xr2a FB   n4  VSS sky130_fd_pr__res_high_po w=1 l=75
xr2b n4   n5  VSS sky130_fd_pr__res_high_po w=1 l=75
xr2c n5   n6  VSS sky130_fd_pr__res_high_po w=1 l=75
xr2d n6   VSS VSS sky130_fd_pr__res_high_po w=1 l=75

.ends fbdiv
