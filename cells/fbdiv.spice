* ==============================================================================
* fbdiv.spice  feedback divider, VOUT to FB at the reference level
* ==============================================================================
.subckt fbdiv VOUT FB VSS

* nine equal units (w=1 l=66, ~22 kOhm): R2/(R1+R2) = 5/9, ~200 kOhm, 6 uA bleed.
* The reference sits at 0.670 V (tt, code 8); 5/9 puts VOUT at code 8 ~7 mV above 1.2 V,
* which centres the 16 codes between slow (trims to codes 14-15) and fast (codes 2-3)
* R1, VOUT to FB, 4 units
xr1a VOUT n1  VSS sky130_fd_pr__res_high_po w=1 l=66
xr1b n1   n2  VSS sky130_fd_pr__res_high_po w=1 l=66
xr1c n2   n3  VSS sky130_fd_pr__res_high_po w=1 l=66
xr1d n3   FB  VSS sky130_fd_pr__res_high_po w=1 l=66

* R2, FB to VSS, 5 units
xr2a FB   m1  VSS sky130_fd_pr__res_high_po w=1 l=66
xr2b m1   m2  VSS sky130_fd_pr__res_high_po w=1 l=66
xr2c m2   m3  VSS sky130_fd_pr__res_high_po w=1 l=66
xr2d m3   m4  VSS sky130_fd_pr__res_high_po w=1 l=66
xr2e m4   VSS VSS sky130_fd_pr__res_high_po w=1 l=66

* feed-forward across R1
* 11x11 um, ~0.24 pF: its zero (R1 Cff ~21 ns with R1 = 88 kOhm) cancels the pole of the
* amplifier's input gate on the divider's 49 kOhm; it lifted the gain margin at 0.1 mA, fast,
* from 9.7 to 11.3 dB on the earlier divider
xff  VOUT FB  sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends fbdiv
