bias start-up into the amplifier, on an EN edge and on a VDD ramp
* ==============================================================================
* bias_start.sp  bias start-up, EN edge and VDD ramp
* ==============================================================================
.include fixture.spice
.include wire_loads.spice

* run selection
* run 1: supply_start = 1, en_start = 0 (VDD up, EN edge at 1 us)
* run 2: supply_start = 0, en_start = 1 (EN tied to VDD, VDD 0 -> vdd in 10 us)
.param supply_start = 1
.param en_start     = 0

* supply, enable and code 8
* EN is the edge of ven in run 1 and follows VDD through een in run 2, so it never
* stands above the supply during the ramp.
vdd    vdd    0      pwl(0 {vdd*supply_start} 10u {vdd})
ven    en_edge 0     pulse(0 {vdd*(1-en_start)} 1u 1n 1n 100u 200u)
een    en_in  en_edge vdd 0 {en_start}
ren    en_in  en     1k
rt0    trim0  0      10k
rt1    trim1  0      10k
rt2    trim2  0      10k
rt3    vdd    trim3  10k

* blocks as in the top level
* Two 0 V sources serve only as ammeters: vib in the IB wire (IB flows from the amplifier's
* mirror into the bias cell's sink) and vbias_supply in the VDD wire of enbuf and bias.
xvref  vdd 0 trim0 trim1 trim2 trim3 vref sel pw vref
xassist vdd 0 0 0 0 0 sel pw tick tick_tap refassist
xcref  vref 0 cref
xenbuf vdd_bias 0 en eni enbi enbuf
xbias  vdd_bias 0 eni enbi ib_bias bias
xea    vdd 0 eni enbi ib_amp fb vref gate vout ea
xpass  vdd 0 eni enbi gate vout passfet
xfb    vout fb 0 fbdiv
vib          ib_amp ib_bias  dc 0
vbias_supply vdd    vdd_bias dc 0

* wire loads of the drawn macro (benches/wire_loads.spice), IB's on the bias cell's side of the probe
xwires vref fb gate eni enbi ib_bias sel pw 0 wire_loads_rf

* 100 pF and 1 mA at 1.2 V
xcl    vout   0      load_cap
rload  vout   0      1.2k

.control
save vbias_supply#branch vib#branch

* run 1: EN edge at 1 us with VDD up
tran 5n 12u 0 10n
let bias_current   = vib#branch
let bias_supply    = vbias_supply#branch
meas tran ib_end1  avg bias_current from=11u  to=12u
meas tran ibus_end avg bias_supply  from=11u  to=12u
meas tran ipd      avg bias_supply  from=0.3u to=0.95u
* first time after the edge at which IB reaches half of its final value.
* Samples before the edge or below half are pushed 1 s late, and so is every
* sample when the final IB is under 0.5 uA (the zero-current state).
let dead1    = ib_end1 lt 0.5u
let late1    = time + 1 * (((bias_current lt 0.5 * ib_end1) + (time lt 1u) + dead1) gt 0)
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

* run 2: EN on VDD, VDD ramp 0 -> vdd in 10 us
alterparam supply_start = 0
alterparam en_start = 1
reset
tran 5n 25u 0 10n
let bias_current = vib#branch
meas tran ib_end2 avg bias_current from=24u to=25u
let dead2  = ib_end2 lt 0.5u
let late2  = time + 1 * (((bias_current lt 0.5 * ib_end2) + dead2) gt 0)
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
