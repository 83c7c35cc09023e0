* ==============================================================================
* refassist.spice  settling assist and timer beside the reference core
* ==============================================================================
.subckt refassist VDD VSS BIAS DRIVE TIMER TIMER_TAP SEL PW TICK TICK_TAP

* phase inverters
xinvdp   drive_low DRIVE    VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvdn   drive_low DRIVE    VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvtp   timer_low TIMER    VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvtn   timer_low TIMER    VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvlp   tap_run_low TIMER_TAP VDD     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvln   tap_run_low TIMER_TAP VSS     VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cut and drive
* The cut joins the tap tree to PW except while DRIVE is high. Its dummy on SEL takes
* back the cut's channel charge, so SEL keeps its tap when the cut opens
xcut     SEL      drive_low PW       VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcutd    SEL      DRIVE    SEL      VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrive   fout     DRIVE    PW       VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower, SEL onto fout
* The input pair sits in its own n-well on the tail, so its gate sees no supply edge.
* 8/4 keeps its random offset within about 3 mV over mismatch with ~70 fF on SEL. Its
* +1.3 to +2.6 mV from the mirror's unequal drains is kept: it offsets most of the tap's
* lift by M2's body leakage, which the follower takes away while it drives PW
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

* core timer, a replica of the core's native chain
* Sixteen natives at VGS = 0 follow VREF's settling from slow to tt; the mirror divides
* their current by 40 into the timing MIM, one tick ~65 ms at slow, 6.5 ms at tt, 0.6 ms at fast
xtsw     tmir     TIMER    trep0    VSS      sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep0   trep0    VSS      trep1    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep1   trep1    VSS      trep2    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep2   trep2    VSS      trep3    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep3   trep3    VSS      trep4    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep4   trep4    VSS      trep5    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep5   trep5    VSS      trep6    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep6   trep6    VSS      trep7    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep7   trep7    VSS      trep8    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep8   trep8    VSS      trep9    VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep9   trep9    VSS      trep10   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep10  trep10   VSS      trep11   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep11  trep11   VSS      trep12   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep12  trep12   VSS      trep13   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep13  trep13   VSS      trep14   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep14  trep14   VSS      trep15   VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrep15  trep15   VSS      VSS      VSS      sky130_fd_pr__nfet_03v3_nvt  w=0.42 l=0.9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmd     tmir     tmir     VDD      VDD      sky130_fd_pr__pfet_01v8      w=16.8 l=2   nf=4 ad=2.436 as=3.654 pd=17.96 ps=26.94
xtmo0    tmo1     tmir     VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo1    tmo2     tmir     tmo1     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo2    tmo3     tmir     tmo2     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmo3    tcap     tmir     tmo3     VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcap    tcap     VSS      sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* The replica runs about 1.5 times too slow at fast against VREF's settling; one unit of
* ladder leakage beside the mirror adds about its own current there and ~3% at tt
xtksw    tktop    timer_low VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtleak   tcap     tktop    tktop    tktop    sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrst    tcap     timer_low VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tick out
xtc1p    tick_low tcap     VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc1n    tick_low tcap     VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc2p    TICK     tick_low VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc2n    TICK     tick_low VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap timer, the ladder's own leakage
* A wide copy of a ladder unit at VGS = 0 follows the ladder's current, which sets the taps'
* settling at slow (~37 ms a tick there, tens of us at tt). The thick series switch cuts it
* off, since the unit itself cannot be switched
xtlsw    tlad     tap_run_low VDD     VDD      sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtlad    tlcap    tlad     tlad     tlad     sky130_fd_pr__pfet_01v8      w=100  l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xtlcap   tlcap    VSS      sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xtlrst   tlcap    tap_run_low VSS     VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl1p    tap_low  tlcap    VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl1n    tap_low  tlcap    VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl2p    TICK_TAP tap_low  VDD      VDD      sky130_fd_pr__pfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtl2n    TICK_TAP tap_low  VSS      VSS      sky130_fd_pr__nfet_01v8      w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends refassist
