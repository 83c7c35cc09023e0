* ==============================================================================
* iq_macro.spice  both rails on one supply, enabled one after the other
* ==============================================================================
* The deck that includes this sets first_rf: 1 enables the RF rail at 50 us and the
* synthesizer's rail at 130 us, 0 the other way round. Both rails are down before 50 us.
.include ../top/orrtrimwake.spice
.include fixture.spice
.include wire_loads.spice

* supplies: the macro alone on vdd, the drivers on their own
vdd     vdd      0 dc {vdd}
vdrv    vdrv     0 dc {vdd}
.param  rf_at  = {first_rf ? 50u : 130u}
.param  syn_at = {first_rf ? 130u : 50u}
ven     en_in     0 dc 0 pwl(0 0 {rf_at} 0 {rf_at + 1n} {vdd})
ven_syn en_syn_in 0 dc 0 pwl(0 0 {syn_at} 0 {syn_at + 1n} {vdd})
xen     vdrv 0 en_in     en     en_driver
xen_syn vdrv 0 en_syn_in en_syn en_driver

* code 8 on both rails through 10 kOhm
vt3     t3_in 0 dc {vdd}
rt0     trim0 0 10k
rt1     trim1 0 10k
rt2     trim2 0 10k
rt3     t3_in trim3 10k
rts0    trim_syn0 0 10k
rts1    trim_syn1 0 10k
rts2    trim_syn2 0 10k
rts3    t3_in trim_syn3 10k

* macro, wire loads and loads
xdut    vdd 0 en trim0 trim1 trim2 trim3 vout en_syn trim_syn0 trim_syn1 trim_syn2 trim_syn3 vout_syn orrtrimwake
xwires     xdut.xrf.vref  xdut.xrf.fb  xdut.xrf.gate  xdut.xrf.eni  xdut.xrf.enbi  0 wire_loads
xwires_syn xdut.xsyn.vref xdut.xsyn.fb xdut.xsyn.gate xdut.xsyn.eni xdut.xsyn.enbi 0 wire_loads
xcl     vout     0 load_cap
xcl_syn vout_syn 0 load_cap
