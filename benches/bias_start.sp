bias start-up on an EN edge and on a VDD ramp
* ==============================================================================
* bias_start.sp  bias start-up, EN edge and VDD ramp
* ==============================================================================

* amplifier input load
* The error amplifier's diode-connected pfet_01v8 that IB feeds. Its VDD pin
* has its own supply (same waveform as VDD), so that supply's current is IB.
.subckt ea_input_load VDD IB
xdiode IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ea_input_load

* run selection
* run 1: supply_start = 1, en_start = 0 (VDD up, EN edge at 1 us)
* run 2: supply_start = 0, en_start = 1 (EN high, VDD 0 -> vdd in 10 us)
.param supply_start = 1
.param en_start     = 0

* supplies and enable
VDD   VDD   0 PWL(0 {vdd*supply_start} 10u {vdd})
VEA   VEA   0 PWL(0 {vdd*supply_start} 10u {vdd})
VEN   ENDRV 0 PULSE({vdd*en_start} {vdd} 1u 1n 1n 100u 200u)
REN   ENDRV EN 1k

* device under test
xbuf  VDD 0 EN ENI ENBI enbuf
xbias VDD 0 ENI ENBI IB bias
xload VEA IB ea_input_load

.control
save vdd#branch vea#branch v(ib) v(eni)

* run 1: EN edge at 1 us with VDD up
tran 5n 12u 0 10n
let isink   = -vea#branch
let isupply = -vdd#branch
meas tran ib_end1  avg isink   from=11u  to=12u
meas tran ibus_end avg isupply from=11u  to=12u
meas tran ipd      avg isupply from=0.3u to=0.95u
* first time after the edge at which IB reaches half of its final value.
* Samples before the edge or below half are pushed 1 s late, and so is every
* sample when the final IB is under 0.5 uA (the zero-current state).
let dead1    = ib_end1 lt 0.5u
let late1    = time + 1 * (((isink lt 0.5 * ib_end1) + (time lt 1u) + dead1) gt 0)
let delay1   = vecmin(late1) - 1u
let ok1      = delay1 le 5u
let ibias_ua = ib_end1 * 1e6
let itot_ua  = (ib_end1 + ibus_end) * 1e6
let ipd_na   = ipd * 1e9
let start_en_us = delay1 * 1e6
set ok1         = "$&ok1"
set ibias_ua    = "$&ibias_ua"
set itot_ua     = "$&itot_ua"
set ipd_na      = "$&ipd_na"
set start_en_us = "$&start_en_us"

* run 2: EN high, VDD ramp 0 -> vdd in 10 us
alterparam supply_start = 0
alterparam en_start = 1
reset
tran 5n 25u 0 10n
let isink = -vea#branch
meas tran ib_end2 avg isink from=24u to=25u
let dead2  = ib_end2 lt 0.5u
let late2  = time + 1 * (((isink lt 0.5 * ib_end2) + dead2) gt 0)
let delay2 = vecmin(late2)
let ok2    = delay2 le 15u
let start_ramp_us = delay2 * 1e6
let started = $ok1 * ok2

* figures
echo "started = $&started"
echo "ibias_ua = $ibias_ua"
echo "itotal_ua = $itot_ua"
echo "ipd_bias_enbuf_na = $ipd_na"
echo "start_en_us = $start_en_us"
echo "start_ramp_us = $&start_ramp_us"
.endc

.end
