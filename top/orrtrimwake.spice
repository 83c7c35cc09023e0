* ==============================================================================
* orrtrimwake.spice  two-rail LDO macro top level
* ==============================================================================
.include rail.spice

.subckt orrtrimwake VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 BIAS DRIVE TIMER TIMER_TAP VOUT TICK TICK_TAP
+ EN_SYN TRIM_SYN0 TRIM_SYN1 TRIM_SYN2 TRIM_SYN3 BIAS_SYN DRIVE_SYN TIMER_SYN TIMER_TAP_SYN VOUT_SYN TICK_SYN TICK_TAP_SYN

* RF rail
xrf    VDD VSS EN     TRIM0     TRIM1     TRIM2     TRIM3     BIAS     DRIVE     TIMER     TIMER_TAP     VOUT     TICK     TICK_TAP     rail

* synthesizer's rail
xsyn   VDD VSS EN_SYN TRIM_SYN0 TRIM_SYN1 TRIM_SYN2 TRIM_SYN3 BIAS_SYN DRIVE_SYN TIMER_SYN TIMER_TAP_SYN VOUT_SYN TICK_SYN TICK_TAP_SYN rail

* antenna diodes (review R23): the kit's n+ diffusion diode on every input pin, 0.8 x 0.8 um
* (0.64 um2, 3.2 um of edge), beside the pin at the macro's edge; notes/antenna-ratio.md works
* the ratio that it allows
xant_en    VSS EN        sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_t0    VSS TRIM0     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_t1    VSS TRIM1     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_t2    VSS TRIM2     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_t3    VSS TRIM3     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_b     VSS BIAS      sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_d     VSS DRIVE     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_tm    VSS TIMER     sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_tt    VSS TIMER_TAP sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ens   VSS EN_SYN    sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ts0   VSS TRIM_SYN0 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ts1   VSS TRIM_SYN1 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ts2   VSS TRIM_SYN2 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ts3   VSS TRIM_SYN3 sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_bs    VSS BIAS_SYN  sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_ds    VSS DRIVE_SYN sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_tms   VSS TIMER_SYN sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xant_tts   VSS TIMER_TAP_SYN sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2

.ends orrtrimwake
