* ==============================================================================
* ea.spice  folded-cascode error amplifier, cascode-node compensation
* ==============================================================================
.subckt ea VDD VSS ENI ENBI IB FB VREF GATE VOUT

* bias mirror
* ~23 uA in all at IB = 2 uA: IB 2, tail 8, NMOS legs 2 + 2, load branches 4.5 + 4.5
xpb   IB    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ diode for the bias cell's sink, VSG ~1.2 V
* tail 4x IB (8 uA): Cc and the pass gate slew in < 1 us at slow
xpt   TAIL  IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=16 l=2    nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xpn   BN    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink reference leg, 2 uA
xpc   BC    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=4  l=2    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode bias leg, 2 uA

* NMOS bias
xnb   BN    BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2  l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one quarter of a folding sink
* L=12: VBC = VGS(cascode) + 0.3 V, so the sinks (VDSAT 0.21-0.24 V) stay saturated; GATE can fall to ~0.35 V (5 mA at slow needs 0.44 V)
xnc   BC    BC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=12   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* lvt: pfet_01v8 needs VSG ~1.1 V at 4 uA, which puts TAIL above VDD at 1.6 V with VREF at 0.6 V;
* lvt leaves the tail 0.27 V at slow. W=64 L=2 (128 um^2): lvt mismatch is 10.9 mV um, so the pair
* alone gives 1.4 mV sigma at FB; gm ~65 uS at 4 uA
xinp  FOLDP FB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=64 l=2    nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xinn  FOLDN VREF TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=64 l=2    nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* kick dummy on VREF, its channel collapses as ENBI falls
* one tenth of the input's gate area. It cancels the input's settled charge only in part, and
* TAIL's rise at wake still couples through the input's gate (kick up to 13.5 mV at fast)
xdum  ENBI  VREF ENBI  VDD  sky130_fd_pr__pfet_01v8_lvt w=6  l=2    nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
* (gain margin 7 dB). Cd damps it (8.7-10.8 dB at 0.1 mA with this input) and leaves the pass Cgs
* (to VDD) the larger share of GATE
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
