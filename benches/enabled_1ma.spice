* ==============================================================================
* enabled_1ma.spice  one rail enabled at code 8, 1 mA and 100 pF
* ==============================================================================
.include ../top/rail.spice
.include fixture.spice
.include wire_loads.spice

* supply with an AC source for rejection and noise; EN and TRIM from quiet levels
vdd   vdd   0 dc {vdd} ac 1
ven   en_in 0 dc {vdd}
ren   en_in en 1k

* code 8 through 10 kOhm
vt3   t3_in 0 dc {vdd}
rt0   trim0 0 10k
rt1   trim1 0 10k
rt2   trim2 0 10k
rt3   t3_in trim3 10k

* rail, wire loads and load
xdut  vdd 0 en trim0 trim1 trim2 trim3 0 0 0 0 vout tick tick_tap rail
xwires xdut.vref xdut.fb xdut.gate xdut.eni xdut.enbi xdut.ib xdut.sel xdut.pw 0 wire_loads_rf
xcl   vout 0 load_cap
iload vout 0 dc 1m
