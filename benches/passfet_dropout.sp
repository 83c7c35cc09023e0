* orrtrimwake passfet_dropout: pass device drive at full load, clamps in power-down
* ==============================================================================
* passfet_dropout.sp  dropout, gate drive at 5 mA and power-down leakage
* ==============================================================================

* enabled, gate at VSS, 5 mA load
xdrop    vdd1     0        vdd1     0        0        vout1    passfet
vdd1     vdd1     0        dc {vdd}
iload    vout1    0        dc 5m

* enabled, VOUT held 0.4 V under VDD, gate swept
xdrive   vdd2     0        vdd2     0        gate2    vout2    passfet
vdd2     vdd2     0        dc {vdd}
vgate2   gate2    0        dc 0
vout2    vout2    0        dc {vdd - 0.4}

* powered down, gate and VOUT left to the clamps
xoff     vdd3     0        0        vdd3     gate3    vout3    passfet
vdd3     vdd3     0        dc {vdd}

.control
set noaskquit
save v(vdd1) v(vout1) i(vdd3) v(gate2) i(vout2) v(vout3)

* dropout and power-down leakage
op
let dropout_mv = 1e3*(v(vdd1) - v(vout1))
let leakage_na = -1e9*i(vdd3)
let vout_off_mv = 1e3*v(vout3)
echo "dropout_mv = $&dropout_mv"
echo "leakage_na = $&leakage_na"
echo "vout_off_mv = $&vout_off_mv"
let supply = v(vdd1)
set supply = "$&supply"

* source-gate voltage for 5 mA at 0.4 V across the device
dc vgate2 0 1.95 1m
meas dc gate_at find v(gate2) when i(vout2)=5m fall=1
let gate_mv = 1e3*gate_at
let vsg_mv = 1e3*($supply - gate_at)
echo "gate_5ma_mv = $&gate_mv"
echo "vsg_5ma_mv = $&vsg_mv"
.endc
.end
