* ==============================================================================
* vref_probe.spice  vref with current probes on ladder and taps
* ==============================================================================
* typed out by cells/vref_netlist.py; edit the script, not this file
.subckt vref_probe VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF SEL PW

* native chain, one long native at VGS = 0
* 72 x w=2 l=0.9: ~0.4 nA at tt, sigma(Vth) of the chain ~1 mV (kit bins stop at l=0.908)
xchain0  VDD     VREF    chain1  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain1  chain1  VREF    chain2  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain2  chain2  VREF    chain3  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain3  chain3  VREF    chain4  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain4  chain4  VREF    chain5  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain5  chain5  VREF    chain6  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain6  chain6  VREF    chain7  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain7  chain7  VREF    chain8  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain8  chain8  VREF    chain9  VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain9  chain9  VREF    chain10 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain10 chain10 VREF    chain11 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain11 chain11 VREF    chain12 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain12 chain12 VREF    chain13 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain13 chain13 VREF    chain14 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain14 chain14 VREF    chain15 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain15 chain15 VREF    chain16 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain16 chain16 VREF    chain17 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain17 chain17 VREF    chain18 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain18 chain18 VREF    chain19 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain19 chain19 VREF    chain20 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain20 chain20 VREF    chain21 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain21 chain21 VREF    chain22 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain22 chain22 VREF    chain23 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain23 chain23 VREF    chain24 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain24 chain24 VREF    chain25 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain25 chain25 VREF    chain26 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain26 chain26 VREF    chain27 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain27 chain27 VREF    chain28 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain28 chain28 VREF    chain29 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain29 chain29 VREF    chain30 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain30 chain30 VREF    chain31 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain31 chain31 VREF    chain32 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain32 chain32 VREF    chain33 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain33 chain33 VREF    chain34 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain34 chain34 VREF    chain35 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain35 chain35 VREF    chain36 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain36 chain36 VREF    chain37 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain37 chain37 VREF    chain38 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain38 chain38 VREF    chain39 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain39 chain39 VREF    chain40 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain40 chain40 VREF    chain41 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain41 chain41 VREF    chain42 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain42 chain42 VREF    chain43 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain43 chain43 VREF    chain44 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain44 chain44 VREF    chain45 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain45 chain45 VREF    chain46 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain46 chain46 VREF    chain47 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain47 chain47 VREF    chain48 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain48 chain48 VREF    chain49 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain49 chain49 VREF    chain50 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain50 chain50 VREF    chain51 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain51 chain51 VREF    chain52 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain52 chain52 VREF    chain53 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain53 chain53 VREF    chain54 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain54 chain54 VREF    chain55 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain55 chain55 VREF    chain56 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain56 chain56 VREF    chain57 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain57 chain57 VREF    chain58 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain58 chain58 VREF    chain59 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain59 chain59 VREF    chain60 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain60 chain60 VREF    chain61 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain61 chain61 VREF    chain62 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain62 chain62 VREF    chain63 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain63 chain63 VREF    chain64 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain64 chain64 VREF    chain65 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain65 chain65 VREF    chain66 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain66 chain66 VREF    chain67 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain67 chain67 VREF    chain68 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain68 chain68 VREF    chain69 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain69 chain69 VREF    chain70 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain70 chain70 VREF    chain71 VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain71 chain71 VREF    VREF    VSS     sky130_fd_pr__nfet_03v3_nvt w=2     l=0.9   nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode stack
xm2      VREF    VREF    VMID    PW      sky130_fd_pr__nfet_01v8   w=84    l=2     nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.1  $ strong, 12 x 7 um: VREF 0.670 V; own p-well over DNW
xm3_0    VMID    VMID    m3_1    VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=16    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, 4 x l=16 in series: VMID ~0.45 V, ~79 mV trim range
xm3_1    m3_1    VMID    m3_2    VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=16    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3_2    m3_2    VMID    m3_3    VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=16    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3_3    m3_3    VMID    VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=16    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* body hold, deep n-well and its ring on VREF
xhold    PW      VSS      sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* At power-on the four on switches between the selected tap and PW put their channel
* charge on PW. The same device on VMID, gate at VDD, puts more on M2's source, so
* the body stays below it while VDD rises
xkick    VMID    VDD     VMID    VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ladder, tap k at k/16 of VMID; each PMOS in its own n-well on its source
vladder0 tap1 ladder_s0 0
xladder0 VSS     VSS     ladder_s0 ladder_s0 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder1 tap2 ladder_s1 0
xladder1 tap1    tap1    ladder_s1 ladder_s1 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder2 tap3 ladder_s2 0
xladder2 tap2    tap2    ladder_s2 ladder_s2 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder3 tap4 ladder_s3 0
xladder3 tap3    tap3    ladder_s3 ladder_s3 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder4 tap5 ladder_s4 0
xladder4 tap4    tap4    ladder_s4 ladder_s4 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder5 tap6 ladder_s5 0
xladder5 tap5    tap5    ladder_s5 ladder_s5 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder6 tap7 ladder_s6 0
xladder6 tap6    tap6    ladder_s6 ladder_s6 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder7 tap8 ladder_s7 0
xladder7 tap7    tap7    ladder_s7 ladder_s7 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder8 tap9 ladder_s8 0
xladder8 tap8    tap8    ladder_s8 ladder_s8 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder9 tap10 ladder_s9 0
xladder9 tap9    tap9    ladder_s9 ladder_s9 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder10 tap11 ladder_s10 0
xladder10 tap10   tap10   ladder_s10 ladder_s10 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder11 tap12 ladder_s11 0
xladder11 tap11   tap11   ladder_s11 ladder_s11 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder12 tap13 ladder_s12 0
xladder12 tap12   tap12   ladder_s12 ladder_s12 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder13 tap14 ladder_s13 0
xladder13 tap13   tap13   ladder_s13 ladder_s13 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder14 tap15 ladder_s14 0
xladder14 tap14   tap14   ladder_s14 ladder_s14 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
vladder15 VMID ladder_s15 0
xladder15 tap15   tap15   ladder_s15 ladder_s15 sky130_fd_pr__pfet_01v8   w=1     l=0.15  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim inverters, one gate load on each pin
xinvp0a  trim0_low TRIM0   VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0a  trim0_low TRIM0   VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0b  trim0_high trim0_low VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0b  trim0_high trim0_low VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1a  trim1_low TRIM1   VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1a  trim1_low TRIM1   VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1b  trim1_high trim1_low VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1b  trim1_high trim1_low VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2a  trim2_low TRIM2   VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2a  trim2_low TRIM2   VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2b  trim2_high trim2_low VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2b  trim2_high trim2_low VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3a  trim3_low TRIM3   VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3a  trim3_low TRIM3   VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3b  trim3_high trim3_low VDD     VDD     sky130_fd_pr__pfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3b  trim3_high trim3_low VSS     VSS     sky130_fd_pr__nfet_01v8   w=0.42  l=1     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap tree, code = TRIM3..TRIM0 selects tap k = 15 - code onto SEL, which the
* assist's cut joins to PW
* thick-oxide switches; the PMOS wells sit on VREF, above every tap
vtap15 tap15 tree_tap15 0
vtap14 tap14 tree_tap14 0
vtap13 tap13 tree_tap13 0
vtap12 tap12 tree_tap12 0
vtap11 tap11 tree_tap11 0
vtap10 tap10 tree_tap10 0
vtap9 tap9 tree_tap9 0
vtap8 tap8 tree_tap8 0
vtap7 tap7 tree_tap7 0
vtap6 tap6 tree_tap6 0
vtap5 tap5 tree_tap5 0
vtap4 tap4 tree_tap4 0
vtap3 tap3 tree_tap3 0
vtap2 tap2 tree_tap2 0
vtap1 tap1 tree_tap1 0
vtap0 VSS tree_tap0 0
xtg0_0an tree_tap15 trim0_low level1_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_0ap tree_tap15 trim0_high level1_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_0bn tree_tap14 trim0_high level1_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_0bp tree_tap14 trim0_low level1_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_1an tree_tap13 trim0_low level1_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_1ap tree_tap13 trim0_high level1_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_1bn tree_tap12 trim0_high level1_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_1bp tree_tap12 trim0_low level1_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_2an tree_tap11 trim0_low level1_2 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_2ap tree_tap11 trim0_high level1_2 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_2bn tree_tap10 trim0_high level1_2 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_2bp tree_tap10 trim0_low level1_2 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_3an tree_tap9 trim0_low level1_3 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_3ap tree_tap9 trim0_high level1_3 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_3bn tree_tap8 trim0_high level1_3 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_3bp tree_tap8 trim0_low level1_3 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_4an tree_tap7 trim0_low level1_4 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_4ap tree_tap7 trim0_high level1_4 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_4bn tree_tap6 trim0_high level1_4 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_4bp tree_tap6 trim0_low level1_4 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_5an tree_tap5 trim0_low level1_5 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_5ap tree_tap5 trim0_high level1_5 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_5bn tree_tap4 trim0_high level1_5 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_5bp tree_tap4 trim0_low level1_5 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_6an tree_tap3 trim0_low level1_6 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_6ap tree_tap3 trim0_high level1_6 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_6bn tree_tap2 trim0_high level1_6 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_6bp tree_tap2 trim0_low level1_6 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_7an tree_tap1 trim0_low level1_7 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_7ap tree_tap1 trim0_high level1_7 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_7bn tree_tap0 trim0_high level1_7 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg0_7bp tree_tap0 trim0_low level1_7 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_0an level1_0 trim1_low level2_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_0ap level1_0 trim1_high level2_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_0bn level1_1 trim1_high level2_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_0bp level1_1 trim1_low level2_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_1an level1_2 trim1_low level2_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_1ap level1_2 trim1_high level2_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_1bn level1_3 trim1_high level2_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_1bp level1_3 trim1_low level2_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_2an level1_4 trim1_low level2_2 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_2ap level1_4 trim1_high level2_2 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_2bn level1_5 trim1_high level2_2 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_2bp level1_5 trim1_low level2_2 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_3an level1_6 trim1_low level2_3 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_3ap level1_6 trim1_high level2_3 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_3bn level1_7 trim1_high level2_3 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg1_3bp level1_7 trim1_low level2_3 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_0an level2_0 trim2_low level3_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_0ap level2_0 trim2_high level3_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_0bn level2_1 trim2_high level3_0 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_0bp level2_1 trim2_low level3_0 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_1an level2_2 trim2_low level3_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_1ap level2_2 trim2_high level3_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_1bn level2_3 trim2_high level3_1 VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg2_1bp level2_3 trim2_low level3_1 VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg3_0an level3_0 trim3_low SEL     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg3_0ap level3_0 trim3_high SEL     VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg3_0bn level3_1 trim3_high SEL     VSS     sky130_fd_pr__nfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtg3_0bp level3_1 trim3_low SEL     VREF    sky130_fd_pr__pfet_g5v0d10v5 w=0.42  l=4     nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vref_probe
