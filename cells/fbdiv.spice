* ==============================================================================
* fbdiv.spice  feedback divider, VOUT to FB at the reference level
* ==============================================================================
.subckt fbdiv VOUT FB VSS

* 25 equal units (w=1 l=24, ~8 kOhm): R2/(R1+R2) = 14/25, FB = 0.672 V at VOUT = 1.2 V,
* next to the reference's zero-TC level of 0.670 V; ~200 kOhm, 6 uA bleed
* R1, VOUT to FB, 11 units
xr1a VOUT n1  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1b n1   n2  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1c n2   n3  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1d n3   n4  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1e n4   n5  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1f n5   n6  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1g n6   n7  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1h n7   n8  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1i n8   n9  VSS sky130_fd_pr__res_high_po w=1 l=24
xr1j n9   n10 VSS sky130_fd_pr__res_high_po w=1 l=24
xr1k n10  FB  VSS sky130_fd_pr__res_high_po w=1 l=24

* R2, FB to VSS, 14 units
xr2a FB   m1  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2b m1   m2  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2c m2   m3  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2d m3   m4  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2e m4   m5  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2f m5   m6  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2g m6   m7  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2h m7   m8  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2i m8   m9  VSS sky130_fd_pr__res_high_po w=1 l=24
xr2j m9   m10 VSS sky130_fd_pr__res_high_po w=1 l=24
xr2k m10  m11 VSS sky130_fd_pr__res_high_po w=1 l=24
xr2l m11  m12 VSS sky130_fd_pr__res_high_po w=1 l=24
xr2m m12  m13 VSS sky130_fd_pr__res_high_po w=1 l=24
xr2n m13  VSS VSS sky130_fd_pr__res_high_po w=1 l=24

.ends fbdiv
