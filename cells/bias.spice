* ==============================================================================
* bias.spice  beta-multiplier bias with one-shot start-up
* ==============================================================================
.subckt bias VDD VSS ENI ENBI IB

* nmos pair, K = 4
* L=4: moderate inversion at 1 uA, and low output conductance, since xm1 and
* xm2 see VDS of 0.7 V and 0.3-0.8 V
xm1   NBIAS NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit, diode
xm2a  PBIAS NBIAS RTOP  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four repeated units, matched to xm1
xm2b  PBIAS NBIAS RTOP  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c  PBIAS NBIAS RTOP  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d  PBIAS NBIAS RTOP  VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration resistor
* ~66 kOhm: 1 uA a branch at tt, 0.79-1.35 uA over slow and fast. Drawn as three
* straight segments; each one's contact heads add about 1% of the whole, so 3 x 45.7 um
* gives the current of one 140 um body.
xra   RTOP  r1    VSS sky130_fd_pr__res_high_po w=0.69 l=45.7
xrb   r1    r2    VSS sky130_fd_pr__res_high_po w=0.69 l=45.7
xrc   r2    VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=45.7

* pmos mirror
* W=8 L=2: VSG ~1.05 V at 1 uA, so xm2 keeps ~0.4 V of VDS at 1.6 V, slow, 0 C
xm3   NBIAS PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm4   PBIAS PBIAS VDD   VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ diode

* output sink to the amplifier
* two xm1 units: IB = 2 uA; needs < 0.2 V of VDS, the load leaves >= 0.35 V
xo1   IB    NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2   IB    NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* gates to the off rails, so no switch sits in series with a branch and IB floats
xoffn NBIAS ENBI  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffp PBIAS ENI   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start-up
* KICK is held at VDD in power-down and coupled up by cstart on a VDD ramp.
* While it is high, xkick pulls PBIAS down; once the core runs, xsense (an
* xm1 unit, ~1 uA) discharges KICK and xkick carries no current again.
* An EN low pulse of a few ns collapses NBIAS before xreset has lifted KICK, so
* xhold keeps a weak pull-up on KICK while enabled: the kick fires whenever the
* core has stopped, and xsense outruns it while the core runs.
xreset KICK  ENI   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Two of the kit's longest 0.42 um devices in series: 0.15-0.41 uA drawn while enabled,
* under a third of xsense's current at every corner, so KICK stays low while the core runs.
xhold1 KICK  ENBI  HOLD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold2 HOLD  ENBI  VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense KICK  NBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=4   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=8: start in < 0.1 us with IB peaking at 6-12 uA; L=2 doubled the peak
xkick  PBIAS KICK  KSRC  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xken   KSRC  ENI   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ opens the kick path in PD
* 8x8 um MIM, ~0.15 pF: 5-10x the gate load on KICK, so KICK follows a VDD ramp
xcstart KICK VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8

.ends bias
