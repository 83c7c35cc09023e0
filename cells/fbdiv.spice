* ==============================================================================
* fbdiv.spice  feedback divider, VOUT to FB at the reference level
* ==============================================================================
.subckt fbdiv VOUT FB VSS

* nine equal units (w=2.85 l=34, 11.9 squares, ~3.9 kOhm): R2/(R1+R2) = 5/9,
* ~35 kOhm, 33 uA at tt.
* The bleed is the pass device's only current at no load, and below ~20 uA the
* no-load phase margin falls under 45 degrees at fast (25 degrees at 6 uA).
* The reference sits at 0.670 V (tt, code 8); 5/9 puts VOUT at code 8 ~7 mV above 1.2 V,
* which centres the 16 codes between slow (trims to codes 14-15) and fast (codes 2-3).
* w=2.85 is a width that Magic draws (0.35, 0.69, 1.41, 2.85 or 5.73 um). With every block
* drawn, l=38.475 (29 uA) left 43.7 degrees at 0 mA and fast, and l=34 gives 46.0.
* R1, VOUT to FB, 4 units
xr1a VOUT n1  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr1b n1   n2  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr1c n2   n3  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr1d n3   FB  VSS sky130_fd_pr__res_high_po w=2.85 l=34

* R2, FB to VSS, 5 units
xr2a FB   m1  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr2b m1   m2  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr2c m2   m3  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr2d m3   m4  VSS sky130_fd_pr__res_high_po w=2.85 l=34
xr2e m4   VSS VSS sky130_fd_pr__res_high_po w=2.85 l=34

* feed-forward across R1
* 24x24 um, ~1.2 pF: its zero (R1 Cff ~21 ns with R1 = 18 kOhm) cancels the pole of the
* amplifier's input gate on the divider's Thevenin resistance. An 11x11 um one on this
* divider gave 0.3-0.7 dB more gain margin but 4 degrees less phase margin, at 0 and 0.1 mA
xff  VOUT FB  sky130_fd_pr__cap_mim_m3_1 w=24 l=24

.ends fbdiv
