* orrtrimwake supply step: 1.6 -> 1.95 V while enabled, VREF and the p-well of M2
* ==============================================================================
* supply_step.sp  supply step with the regulator enabled, codes 15 and 0, 1 mA
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice

* macro supply: 1.6 V, then 1.95 V in 1 us at 20 us, at every corner
vdd   vdd   0 dc 1.6 pwl(0 1.6 20u 1.6 21u 1.95)

* EN and TRIM from the always-on logic supply at the corner's level
ven   en    0 dc {vdd}

* code 15 first (the tap at VSS), then code 0 (the tap nearest M2's source)
vt    t_in  0 dc {vdd}
rt0   t_in  trim0 10k
rt1   t_in  trim1 10k
rt2   t_in  trim2 10k
rt3   t_in  trim3 10k

xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap
iload vout 0 dc 1m

.control
save v(vout) v(xdut.vref) v(xdut.xvref.vmid) v(xdut.xvref.pw)

* code 15
tran 20n 220u 0 100n
let vref_dev = v(xdut.vref) - v(xdut.vref)[0]
let vout_dev = v(vout) - v(vout)[0]
let pw_margin = v(xdut.xvref.vmid) - v(xdut.xvref.pw)
let vref_c15_step_mv = 1e3*vecmax(abs(vref_dev))
let vout_c15_step_mv = 1e3*vecmax(abs(vout_dev))
let pw_margin_c15_mv = 1e3*vecmin(pw_margin)
print vref_c15_step_mv
print vout_c15_step_mv
print pw_margin_c15_mv

* code 0
alter vt dc=0
tran 20n 220u 0 100n
let vref_dev = v(xdut.vref) - v(xdut.vref)[0]
let vout_dev = v(vout) - v(vout)[0]
let pw_margin = v(xdut.xvref.vmid) - v(xdut.xvref.pw)
let vref_c0_step_mv = 1e3*vecmax(abs(vref_dev))
let vout_c0_step_mv = 1e3*vecmax(abs(vout_dev))
let pw_margin_c0_mv = 1e3*vecmin(pw_margin)
print vref_c0_step_mv
print vout_c0_step_mv
print pw_margin_c0_mv
.endc
.end
