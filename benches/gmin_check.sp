* orrtrimwake gmin check: VREF and VOUT against a tenfold smaller gmin
* ==============================================================================
* gmin_check.sp  picoampere-node settings, enabled macro at 1 mA
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice

vdd   vdd   0 dc {vdd}
ven   en    0 dc {vdd}

* code 8 through 10 kOhm
vt3   t3_in 0 dc {vdd}
rt0   trim0 0 10k
rt1   trim1 0 10k
rt2   trim2 0 10k
rt3   t3_in trim3 10k

xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap
iload vout 0 dc 1m

* the sign-off's gmin (1e-16) first, then ten times smaller
.control
op
let vref_base = v(xdut.vref)
let vout_base = v(vout)
set vref_first = "$&vref_base"
set vout_first = "$&vout_base"
option gmin=1e-17
op
let vref_gmin_shift_mv = (v(xdut.vref) - $vref_first)*1e3
let vout_gmin_shift_mv = (v(vout) - $vout_first)*1e3
let vref_small_gmin = v(xdut.vref)
print vref_small_gmin
print vref_gmin_shift_mv
print vout_gmin_shift_mv
.endc
.end
