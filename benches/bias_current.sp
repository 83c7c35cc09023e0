* orrtrimwake bias_current: bias cell output current after start-up
* ==============================================================================
* bias_current.sp  IB into the amplifier's mirror, ramp and enable
* ==============================================================================

* run selection
* run 1: ramp = 1 (VDD 0 -> vdd in 10 us, ENI following VDD)
* run 2: ramp = 0 (VDD up, power-down until ENI rises at 1 us)
.param ramp = 1

vdd    vdd      0    pwl(0 {vdd*(1-ramp)} 10u {vdd})
veni   eni_in   0    pwl(0 0 {1u+9u*ramp} {vdd*ramp} {1.001u+9u*ramp} {vdd})
venbi  enbi_in  0    pwl(0 {vdd*(1-ramp)} {1u+9u*ramp} {vdd*(1-ramp)} {1.001u+9u*ramp} 0)
reni   eni_in   eni  1k
renbi  enbi_in  enbi 1k

* IB load: the amplifier's mirror input, xpb of cells/ea.spice
* IB settles where this diode puts it, 0.45 V at slow and 0.89 V at fast. Two 0 V sources
* serve as ammeters, vib in the IB wire and vbias_supply in the bias cell's VDD wire.
xpb    ib_amp   ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vib    ib_amp   ib_bias dc 0

vbias_supply vdd vdd_bias dc 0
xdut   vdd_bias 0    eni enbi ib_bias bias

.control
save vib#branch vbias_supply#branch v(ib_bias)

* IB is averaged over the last microsecond. A run that ends in the zero-current state
* reads near zero and fails the row's lower limit.
tran 10n 20u 0 20n
let ib = vib#branch
meas tran ib_end1 avg ib from=19u to=20u
meas tran idd_end1 avg vbias_supply#branch from=19u to=20u
let late1 = time + 1 * ((ib lt 0.5 * ib_end1) gt 0)
let start_ramp_us = 1e6 * vecmin(late1)
let ib_ramp_ua = 1e6 * ib_end1
let idd_ramp_ua = 1e6 * idd_end1
set ib_ramp_ua = "$&ib_ramp_ua"
set idd_ramp_ua = "$&idd_ramp_ua"
set start_ramp_us = "$&start_ramp_us"

alterparam ramp = 0
reset
tran 10n 20u 0 20n
let ib = vib#branch
meas tran ib_end2 avg ib from=19u to=20u
meas tran idd_end2 avg vbias_supply#branch from=19u to=20u
meas tran idd_pd avg vbias_supply#branch from=0.5u to=0.95u
meas tran ib_level_v avg v(ib_bias) from=19u to=20u
let late2 = time + 1 * (((ib lt 0.5 * ib_end2) + (time lt 1u)) gt 0)
let start_enable_us = 1e6 * (vecmin(late2) - 1u)
let ib_enable_ua = 1e6 * ib_end2
let idd_enable_ua = 1e6 * idd_end2
let idd_pd_na = 1e9 * idd_pd

* figures: ib_ua once for each run, both judged
echo "ib_ua = $ib_ramp_ua"
echo "ib_ua = $&ib_enable_ua"
echo "ib_ramp_ua = $ib_ramp_ua"
echo "ib_enable_ua = $&ib_enable_ua"
echo "idd_ramp_ua = $idd_ramp_ua"
echo "idd_enable_ua = $&idd_enable_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "ib_level_v = $&ib_level_v"
echo "start_ramp_us = $start_ramp_us"
echo "start_enable_us = $&start_enable_us"
.endc

.end
