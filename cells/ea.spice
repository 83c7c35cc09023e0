* ==============================================================================
* ea.spice  folded-cascode error amplifier, cascode-node compensation
* ==============================================================================
.subckt ea VDD VSS ENI ENBI IB FB VREF GATE VOUT

* bias mirror
* ~28 uA in all at IB = 2 uA: IB 2, tail 8, NMOS legs 8 + 2, load branches 4.5 + 4.5
* W=8: half the current density of W=4, so the tail's VDSAT is ~0.1 V
xpb   IB    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8  l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail 4x IB (8 uA): Cc and the pass gate slew in < 1 us at slow. With VREF at 0.72 V
* (ss, 0 C, 1.6 V) TAIL sits at 1.43 V, so the tail has 0.17 V of VSD
xpt   TAIL  IBT  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=2    nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
* 4x IB (8 uA): BN charges the sinks' 1.2 pF of gate as fast as the tail starts. At 2 uA the
* sinks lagged, the tail lifted both fold nodes to 1.5 V and the input's channel kicked VREF by 13 mV
xpn   BN    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=2    nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9
xpc   BC    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8  l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ cascode bias leg, 2 uA

* tail start delay
* ~100 kOhm and 0.5 pF (~80 ns with the tail's gate): the tail follows the bias cell's start-up
* overshoot later than BN, so the fold nodes stay below TAIL and the input stays out of triode
xrt   IB    IBT  VSS        sky130_fd_pr__res_high_po  w=0.5 l=150
xct   IBT   VDD             sky130_fd_pr__cap_mim_m3_1 w=16  l=16

* NMOS bias
xnb   BN    BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ one folding sink, 1:1
* L=12: VBC = VGS(cascode) + 0.3 V, so the sinks (VDSAT 0.21-0.24 V) stay saturated; GATE can fall to ~0.35 V (5 mA at slow needs 0.44 V)
xnc   BC    BC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=12   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt: pfet_01v8 needs VSG ~1.1 V at 4 uA, which puts TAIL above VDD at 1.6 V with VREF at 0.6 V;
* lvt leaves the tail room at slow. W=32 L=2 (64 um^2): lvt mismatch is 10.9 mV um, so the pair
* alone gives 1.9 mV sigma at FB; half the gate charge of W=64, whose overlap and channel kicked VREF
xinp  FOLDP FB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=2    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xinn  FOLDN VREF TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=2    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* kick dummy on VREF, its channel collapses as ENBI falls
* W=0.6 L=2: the input's settled charge (overlap to TAIL and FOLDN, weak-inversion channel) lifts
* VREF by 0.2-0.6 mV. The dummy's step comes at the edge and the input's only as FB nears VREF, so
* it is sized to split the two: W=1 cancels the settled part but steps -0.6 mV at fast first
xdum  ENBI  VREF ENBI  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.6 l=2   nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* folding sinks
* 4x BN (8 uA): 4 uA left in each cascode branch, and the whole tail current pulls GATE down at wake.
* L=8, W/L=1: strong inversion (gm ~60 uS, no more than the input's), 64 um^2, so each adds < 0.6 mV sigma
xnsp  FOLDP BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnsn  FOLDN BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* cascodes
* Cc enters at FOLDN, the low-impedance node (1/gm ~12 kOhm)
xncp  MIR   BC   FOLDP VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xncn  GATE  BC   FOLDN VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* load mirror
* not cascoded, so GATE can rise close to VDD. L=4: ro sets the DC gain (load regulation),
* W=32 for VDSAT ~0.12 V at 4.5 uA and 128 um^2 (< 0.7 mV sigma at FB)
xplm  MIR   MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=4    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xplo  GATE  MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=4    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* compensation
* Cc 2.8 pF into the cascode node: UGF = gm(in) / (2 pi (Cc + Cd)) x FB/VOUT ~1.7 MHz
xcc   FOLDN VOUT sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5
* Cd 0.3 pF direct to GATE. The cascode path alone rings near 20 MHz with the 100 pF load
* (gain margin 7 dB). Cd damps it, and with fbdiv's feed-forward capacitor the margin at 0.1 mA
* is 10.2-10.4 dB. The pass Cgs (to VDD) keeps the larger share of GATE
xcd   GATE  VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* power-down holds
* gates to the off rails, no switch in series with a branch
xhib  IB    ENI  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirrors off
xhmr  MIR   ENI  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ load off, GATE left to the passfet
xhbn  BN    ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbc  BC    ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtl  TAIL  ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ input channel empty in PD
xhfp  FOLDP ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhfn  FOLDN ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ea
