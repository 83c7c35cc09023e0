* orrtrimwake iq: power-down and no-load quiescent current of the synthesizer's rail
* ==============================================================================
* iq_syn.sp  supply current, both down, synthesizer's rail on, both on
* ==============================================================================
.param first_rf = 0
.include iq_macro.spice

* both down, then the synthesizer's rail alone at no load, then both
.control
save i(vdd) v(vout_syn) v(vout)
tran 10n 200u 0 20n
meas tran ipd_avg  avg i(vdd) from=10u  to=45u
meas tran iq_avg   avg i(vdd) from=100u to=120u
meas tran both_avg avg i(vdd) from=180u to=200u
meas tran off_max  max v(vout) from=50u to=120u
let ipd_na       = -ipd_avg*1e9
let iq_ua        = -iq_avg*1e6
let iq_both_ua   = -both_avg*1e6
let vout_off_mv  = off_max*1e3
print ipd_na
print iq_ua
print iq_both_ua
print vout_off_mv
.endc
.end
