* ==============================================================================
* macro_code8.spice  both rails at code 8, with their wire loads
* ==============================================================================
* The deck that includes this supplies vdd and drives en and en_syn; TRIM3 and
* TRIM_SYN3 are high through 10 kOhm, the other trim pins low.
.include ../top/orrtrimwake.spice
.include fixture.spice
.include wire_loads.spice

* code 8 on both rails
vt3     t3_in     0 dc {vdd}
rt0     trim0     0 10k
rt1     trim1     0 10k
rt2     trim2     0 10k
rt3     t3_in     trim3 10k
rts0    trim_syn0 0 10k
rts1    trim_syn1 0 10k
rts2    trim_syn2 0 10k
rts3    t3_in     trim_syn3 10k

* macro and its wire loads
xdut    vdd 0 en trim0 trim1 trim2 trim3 0 0 0 0 vout tick tick_tap en_syn trim_syn0 trim_syn1 trim_syn2 trim_syn3 0 0 0 0 vout_syn tick_syn tick_tap_syn orrtrimwake
xwires     xdut.xrf.vref  xdut.xrf.fb  xdut.xrf.gate  xdut.xrf.eni  xdut.xrf.enbi  xdut.xrf.ib  xdut.xrf.sel  xdut.xrf.pw  0 wire_loads_rf
xwires_syn xdut.xsyn.vref xdut.xsyn.fb xdut.xsyn.gate xdut.xsyn.eni xdut.xsyn.enbi xdut.xsyn.ib xdut.xsyn.sel xdut.xsyn.pw 0 wire_loads_syn
