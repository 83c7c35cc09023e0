* ==============================================================================
* refassist.spice  settling assist and timer beside the reference core
* ==============================================================================
.subckt refassist VDD VSS BIAS DRIVE TIMER SEL PW TICK

* phase inverters
xinvdp   drive_low DRIVE    VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvdn   drive_low DRIVE    VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvtp   timer_low TIMER    VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvtn   timer_low TIMER    VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cut and drive
* The cut joins the tap tree to PW except while DRIVE is high. Its dummy on SEL takes
* back the cut's channel charge, so SEL keeps its tap when the cut opens
xcut     SEL      drive_low PW       VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcutd    SEL      DRIVE    SEL      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive   fout     DRIVE    PW       VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower, SEL onto fout
* The input pair sits in its own n-well on the tail, so its gate sees no supply edge.
* 8/4 keeps the pair's offset near 1 mV with only ~70 fF on SEL in weak inversion
xin1     fx       SEL      ftail    ftail    sky130_fd_pr__pfet_01v8      w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2     fout     fout     ftail    ftail    sky130_fd_pr__pfet_01v8      w=8    l=4   nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr1     fx       fx       fsrc     VSS      sky130_fd_pr__nfet_01v8      w=4    l=8   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2     fout     fx       fsrc     VSS      sky130_fd_pr__nfet_01v8      w=4    l=8   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirror's source opens with BIAS and the tail MIM holds the tail where it ran,
* so the pair's gate charge stays on SEL and PW when the follower stops
xmsw     fsrc     BIAS     VSS      VSS      sky130_fd_pr__nfet_01v8      w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctail   ftail    VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* follower bias, two natives at VGS = 0
xtail    ftail    fbias    VDD      VDD      sky130_fd_pr__pfet_01v8      w=1    l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasd   fbias    fbias    VDD      VDD      sky130_fd_pr__pfet_01v8      w=1    l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsw     fbias    BIAS     fnat0    VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnat0   fnat0    VSS      fnat1    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnat1   fnat1    VSS      VSS      VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer, a replica of the core's native chain
* Eight natives at VGS = 0 follow the chain's current over the corners; the mirror
* divides it by 40 into the timing MIM, so one tick is ~14 ms at slow, 1.6 ms at tt
xtsw     tmir     TIMER    trep0    VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep0   trep0    VSS      trep1    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep1   trep1    VSS      trep2    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep2   trep2    VSS      trep3    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep3   trep3    VSS      trep4    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep4   trep4    VSS      trep5    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep5   trep5    VSS      trep6    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep6   trep6    VSS      trep7    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep7   trep7    VSS      VSS      VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmd     tmir     tmir     VDD      VDD      sky130_fd_pr__pfet_01v8      w=16.8 l=2   nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
xtmo0    tmo1     tmir     VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo1    tmo2     tmir     tmo1     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo2    tmo3     tmir     tmo2     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo3    tcap     tmir     tmo3     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap    tcap     VSS      sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xtrst    tcap     timer_low VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tick out
xtc1p    tick_low tcap     VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc1n    tick_low tcap     VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc2p    TICK     tick_low VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc2n    TICK     tick_low VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refassist
