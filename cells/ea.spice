* ==============================================================================
* ea.spice  folded-cascode error amplifier, cascode-node compensation
* ==============================================================================
.subckt ea VDD VSS ENI ENBI IB FB VREF GATE VOUT

* bias mirror
* 22 uA in all at IB = 2 uA: IB 2, tail 8, NMOS legs 2 + 2, load branches 4 + 4
xpb   IB    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for the bias cell's sink, VSG ~1.2 V
* tail 4x IB (8 uA): Cc and the pass gate slew in < 1 us at slow
xpt   TAIL  IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=16 l=2    nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xpn   BN    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink reference leg, 2 uA
xpc   BC    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode bias leg, 2 uA

* NMOS bias
xnb   BN    BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2  l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one quarter of a folding sink
* L=8: VBC = VGS(cascode) + 0.22 V, so the sinks (VDSAT ~0.12 V) stay saturated and GATE reaches 0.45 V
xnc   BC    BC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=8    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt: pfet_01v8 needs VSG ~1.1 V at 4 uA, which puts TAIL above VDD at 1.6 V with VREF at 0.6 V;
* lvt leaves the tail 0.27 V at slow. W=10 L=1: gm ~51 uS at 3.6 uA, small gate charge on VREF
xinp  FOLDP FB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2
xinn  FOLDN VREF TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=1    nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2

* kick dummy on VREF, its channel collapses as ENBI falls
* W=1: the input, off in PD with TAIL at VSS, turns on in weak inversion and leaves only
* ~+0.05 mV on 20 pF; a wider dummy overshoots (W=4 gives -0.25 mV at slow)
xdum  ENBI  VREF ENBI  VDD  sky130_fd_pr__pfet_01v8_lvt w=1  l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* folding sinks
* 4x BN (8 uA): 4 uA left in each cascode branch, and the whole tail current pulls GATE down at wake
xnsp  FOLDP BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=2    nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
xnsn  FOLDN BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=2    nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7

* cascodes
* Cc enters at FOLDN, the low-impedance node (1/gm ~14 kOhm)
xncp  MIR   BC   FOLDP VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xncn  GATE  BC   FOLDN VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* load mirror
* not cascoded, so GATE reaches VDD - 0.04 V; W/L=16 for VDSAT ~0.09 V at 4 uA
xplm  MIR   MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=16 l=1    nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xplo  GATE  MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=16 l=1    nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7

* compensation
* Cc 2 pF into the cascode node: UGF = gm(in) / (2 pi (Cc + Cd)) x FB/VOUT ~1.7 MHz
xcc   FOLDN VOUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Cd 0.3 pF direct to GATE. The cascode path alone rings near 20 MHz with the 100 pF load
* (gain margin 7 dB). Cd damps it to 15 dB and leaves the pass Cgs (to VDD) the larger share of GATE.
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
