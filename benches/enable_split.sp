* orrtrimwake enable_split: each rail's EN reaches only its own rail
* ==============================================================================
* enable_split.sp  one rail enabled, the other down, both ways
* ==============================================================================
.include macro_code8.spice

* supply and enables
vdd     vdd       0 dc {vdd}
ven     en        0 dc {vdd}
ven_syn en_syn    0 dc 0

* 1 mA on each output
rload     vout     0 1.2k
rload_syn vout_syn 0 1.2k

* RF rail on, then the synthesizer's rail on; the rail that is down must stay at 0 V
.control
op
let supply = v(vdd)
set high = "$&supply"
let rf_on = v(vout)
let syn_off = v(vout_syn)
set rf_on_value = "$&rf_on"
set syn_off_value = "$&syn_off"
alter ven dc=0
alter ven_syn dc=$high
op
let rf_off = v(vout)
let syn_on = v(vout_syn)
set rf_off_value = "$&rf_off"
set syn_on_value = "$&syn_on"
compose off_volts values $syn_off_value $rf_off_value
let vout_rf_on = $rf_on_value
let vout_syn_on = $syn_on_value
let vout_off_mv = vecmax(abs(off_volts))*1e3
print vout_rf_on
print vout_syn_on
print vout_off_mv
.endc
.end
