* orrtrimwake enbuf_delay: enable buffer delay, EN to ENI, into its block loads
* ==============================================================================
* enbuf_delay.sp  EN to ENI delay, both edges, top-level loads
* ==============================================================================
.include fixture.spice

* supply, VREF, and EN through the bench's own driver
vdd    vdd    0      dc {vdd}
vdrv   vdrv   0      dc {vdd}
ven    en_in  0      pulse(0 {vdd} 5n 1n 1n 20n 50n)
xen    vdrv   0      en_in  en  en_driver
vref   vref   0      dc 0.67

xdut   vdd    0      en     eni  enbi  enbuf

* ENI load: wire, then the gates of bias, ea and passfet as in the top level
cw_eni   eni  0      15f
xb_offp  vdd  eni  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb_reset vdd  eni  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb_ken   0    eni  0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa_hib   vdd  eni  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_hmr   vdd  eni  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pu    vdd  eni  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ENBI load: wire, then the gates of bias, ea and passfet
* The amplifier's kick dummy has its channel on ENBI under a gate on VREF, held here at
* 0.67 V. With the gate on VSS in its place, the tt run stopped at its last time point.
cw_enbi  enbi 0      15f
xb_offn  0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb_hold1 vdd  enbi vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb_hold2 vdd  enbi vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=20   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xa_dum   enbi vref enbi vdd  sky130_fd_pr__pfet_01v8_lvt w=0.8  l=2    nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xa_hbn   0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_hbc   0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_htl   0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_hfp   0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_hfn   0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_pd    0    enbi 0    0    sky130_fd_pr__nfet_01v8     w=1    l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(vdd) v(en) v(eni) v(enbi)
* A 2 ps print step left ngspice's first step so short that the slow corner failed
* to converge at its initial time point (abstol = 1e-17); the step is capped at 5 ps.
tran 10p 50n 0 5p

* 50% to 50%, EN to ENI, both edges
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran t_rise trig v(en) val=$half rise=1 targ v(eni) val=$half rise=1
meas tran t_fall trig v(en) val=$half fall=1 targ v(eni) val=$half fall=1
let rise_ns  = 1e9*t_rise
let fall_ns  = 1e9*t_fall
let delay_ns = max(rise_ns, fall_ns)

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc

.end
