* orrtrimwake iq: power-down and no-load quiescent current of the RF rail
* ==============================================================================
* iq.sp  supply current, both down, RF rail on, both on
* ==============================================================================
.param first_rf = 1
.include iq_macro.spice

* both down, then the RF rail alone at no load, then both
.control
save i(vdd) v(vout) v(vout_syn)
tran 10n 200u 0 20n
meas tran ipd_avg  avg i(vdd) from=10u  to=45u
meas tran iq_avg   avg i(vdd) from=100u to=120u
meas tran both_avg avg i(vdd) from=180u to=200u
meas tran off_max  max v(vout_syn) from=50u to=120u
let ipd_na       = -ipd_avg*1e9
let iq_ua        = -iq_avg*1e6
let iq_both_ua   = -both_avg*1e6
let vout_off_mv  = off_max*1e3
print ipd_na
print iq_ua
print iq_both_ua
print vout_off_mv

* both down again at 70 C, 1.95 V
* The transient ends before either EN rises, so the enable sources keep their corner level.
option temp=70
alter vdd  dc=1.95
alter vdrv dc=1.95
alter vt3  dc=1.95
tran 10n 45u 0 20n
meas tran ipd_hot_avg avg i(vdd) from=10u to=45u
let ipd_hot_na = -ipd_hot_avg*1e9
print ipd_hot_na
.endc
.end
