* ==============================================================================
* ea.spice  folded-cascode error amplifier, cascode-node compensation
* ==============================================================================
.subckt ea VDD VSS ENI ENBI IB FB VREF GATE VOUT

* bias mirror
xpb   IB    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8  l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ half the tail's density, VDSAT ~0.1 V
xpt   TAIL  IBT  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=2    nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ tail 8 uA, 0.17 V of VSD at slow
xpn   BN    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=2    nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9   $ 8 uA into the sink bias
xpc   BC    IB   VDD   VDD  sky130_fd_pr__pfet_01v8     w=8  l=2    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ cascode bias, 2 uA
* BN gets 4x IB so that the sinks' 1.2 pF of gate charges as fast as the tail starts. At
* 2 uA the sinks lagged, the tail lifted both fold nodes to 1.5 V, and the input's channel
* kicked VREF by 13 mV.

* tail start delay
* ~100 kOhm and 0.5 pF delay the tail's gate by ~80 ns, so the tail follows the bias cell's
* start-up overshoot after BN and the input stays out of triode.
* w=0.69 l=213 (was w=0.5 l=150, which Magic cannot draw: its xhrpoly widths are 0.35, 0.69,
* 1.41, 2.85 and 5.73 um): the same 100.8 kOhm at tt, 111.6 / 89.4 kOhm at slow / fast
* against 110.8 / 90.0. Drawn as four segments of l=53.25 in series.
xrt   IB    IBT  VSS        sky130_fd_pr__res_high_po  w=0.69 l=213
xct   IBT   VDD             sky130_fd_pr__cap_mim_m3_1 w=16  l=16

* NMOS bias
xnb   BN    BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ one folding sink, 1:1
xnc   BC    BC   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=12   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ VGS(cascode) + 0.3 V, GATE down to ~0.35 V

* input pair
* lvt, because pfet_01v8 needs VSG ~1.1 V at 4 uA and would put TAIL above VDD at 1.6 V.
xinp  FOLDP FB   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=2    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 64 um^2, 1.9 mV sigma at FB
xinn  FOLDN VREF TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=2    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ half the gate charge of W=64

* kick dummy on VREF
* Its channel collapses as ENBI falls, against the input's settled charge (0.2-0.6 mV on VREF).
* The dummy steps at the edge and the input only as FB nears VREF, so W=0.8 splits the two
* on the drawn amplifier (+0.34 / +0.35 / -0.47 mV at tt / slow / fast). W=0.6 left +0.52 mV
* at fast once drawn, and W=1 steps -0.57 mV at fast first.
xdum  ENBI  VREF ENBI  VDD  sky130_fd_pr__pfet_01v8_lvt w=0.8 l=2   nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18

* folding sinks
xnsp  FOLDP BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 8 uA, 4 uA left per cascode branch
xnsn  FOLDN BN   VSS   VSS  sky130_fd_pr__nfet_01v8     w=8  l=8    nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ gm ~60 uS, < 0.6 mV sigma each

* cascodes
xncp  MIR   BC   FOLDP VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xncn  GATE  BC   FOLDN VSS  sky130_fd_pr__nfet_01v8     w=4  l=0.5  nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ FOLDN ~12 kOhm, Cc enters here

* load mirror
xplm  MIR   MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=4    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ L=4 for DC gain, VDSAT ~0.12 V, < 0.7 mV sigma
xplo  GATE  MIR  VDD   VDD  sky130_fd_pr__pfet_01v8     w=32 l=4    nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ not cascoded, GATE reaches VDD - 0.1 V

* compensation
xcc   FOLDN VOUT sky130_fd_pr__cap_mim_m3_1 w=37.5 l=37.5  $ Cc 2.8 pF, UGF ~1.7 MHz
* Cd adds damping to GATE, because the cascode path alone rings near 20 MHz with the 100 pF
* load (7 dB gain margin). The pass device's Cgs to VDD keeps the larger share of GATE.
xcd   GATE  VOUT sky130_fd_pr__cap_mim_m3_1 w=12 l=12      $ Cd 0.3 pF
* Cc's twin on FOLDP. Noise of BC moves both fold nodes, and through Cc alone it would
* reach GATE (the bias cell's noise, 155 uVrms at VOUT); through the twin it returns by the
* load mirror and cancels.
xcb   FOLDP VSS  sky130_fd_pr__cap_mim_m3_1 w=32 l=32      $ 2.0 pF, 0.7 Cc: the full 2.8 pF cost 6 degrees at 0 mA

* power-down holds
xhib  IB    ENI  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirrors off
xhmr  MIR   ENI  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ load off, GATE left to the passfet
xhbn  BN    ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhbc  BC    ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhtl  TAIL  ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input channel empty in PD
xhfp  FOLDP ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhfn  FOLDN ENBI VSS   VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ea
