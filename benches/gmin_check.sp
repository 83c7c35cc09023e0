* orrtrimwake gmin check: VREF and VOUT against a tenfold smaller gmin
* ==============================================================================
* gmin_check.sp  picoampere-node settings, enabled macro at 1 mA
* ==============================================================================
.include enabled_1ma.spice

* the sign-off's gmin (1e-17) first, then ten times smaller
.control
op
let vref_base = v(xdut.vref)
let vout_base = v(vout)
set vref_first = "$&vref_base"
set vout_first = "$&vout_base"
option gmin=1e-18
op
let vref_gmin_shift_mv = (v(xdut.vref) - $vref_first)*1e3
let vout_gmin_shift_mv = (v(vout) - $vout_first)*1e3
let vref_small_gmin = v(xdut.vref)
print vref_small_gmin
print vref_gmin_shift_mv
print vout_gmin_shift_mv
let vref_gmin_move_mv = abs(vref_gmin_shift_mv)
print vref_gmin_move_mv
.endc
.end
