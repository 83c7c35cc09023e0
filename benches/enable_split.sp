* orrtrimwake enable_split: each rail's EN reaches only its own rail
* ==============================================================================
* enable_split.sp  one rail enabled, the other down, both ways
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice
.include wire_loads.spice

* supply, enables and code 8 on both rails through 10 kOhm
vdd     vdd       0 dc {vdd}
ven     en        0 dc {vdd}
ven_syn en_syn    0 dc 0
vt3     t3_in     0 dc {vdd}
rt0     trim0     0 10k
rt1     trim1     0 10k
rt2     trim2     0 10k
rt3     t3_in     trim3 10k
rts0    trim_syn0 0 10k
rts1    trim_syn1 0 10k
rts2    trim_syn2 0 10k
rts3    t3_in     trim_syn3 10k

* macro, wire loads and 1 mA on each output
xdut    vdd 0 en trim0 trim1 trim2 trim3 vout en_syn trim_syn0 trim_syn1 trim_syn2 trim_syn3 vout_syn orrtrimwake
xwires     xdut.xrf.vref  xdut.xrf.fb  xdut.xrf.gate  xdut.xrf.eni  xdut.xrf.enbi  0 wire_loads
xwires_syn xdut.xsyn.vref xdut.xsyn.fb xdut.xsyn.gate xdut.xsyn.eni xdut.xsyn.enbi 0 wire_loads
rload     vout     0 1.2k
rload_syn vout_syn 0 1.2k

* RF rail on, then the synthesizer's rail on; the rail that is down must stay at 0 V
.control
op
let supply = v(vdd)
set high = "$&supply"
let rf_on = v(vout)
let syn_off = v(vout_syn)
set rf_on_value = "$&rf_on"
set syn_off_value = "$&syn_off"
alter ven dc=0
alter ven_syn dc=$high
op
let rf_off = v(vout)
let syn_on = v(vout_syn)
set rf_off_value = "$&rf_off"
set syn_on_value = "$&syn_on"
compose off_volts values $syn_off_value $rf_off_value
let vout_rf_on = $rf_on_value
let vout_syn_on = $syn_on_value
let vout_off_mv = vecmax(abs(off_volts))*1e3
print vout_rf_on
print vout_syn_on
print vout_off_mv
.endc
.end
