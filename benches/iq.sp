* orrtrimwake iq: power-down and no-load quiescent supply current
* ==============================================================================
* iq.sp  supply current in power-down and active at no load
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice

* supplies: the macro alone on vdd, the drivers on their own
vdd   vdd   0 dc {vdd}
vdrv  vdrv  0 dc {vdd}
ven   en_in 0 dc 0 pwl(0 0 50u 0 50.001u {vdd})
xen   vdrv 0 en_in en en_driver

* code 8 through 10 kOhm
vt3   t3_in 0 dc {vdd}
rt0   trim0 0 10k
rt1   trim1 0 10k
rt2   trim2 0 10k
rt3   t3_in trim3 10k

xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap

* power-down from the settled operating point, then enabled with no load
.control
save i(vdd) v(vout)
tran 10n 120u 0 20n
meas tran ipd_avg avg i(vdd) from=10u to=45u
meas tran iq_avg avg i(vdd) from=100u to=120u
meas tran vout_on find v(vout) at=120u
let ipd_na = -ipd_avg*1e9
let iq_ua = -iq_avg*1e6
print ipd_na
print iq_ua
.endc
.end
