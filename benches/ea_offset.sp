* orrtrimwake ea_offset: input offset of the error amplifier in a unity-feedback DC loop
* ==============================================================================
* ea_offset.sp  FB - VREF with the amplifier closed around a bench pass device
* ==============================================================================
* The amplifier alone, enabled, from an ideal 2 uA bias sink (the bias cell's IB at tt).
* A bench-only pass PMOS (the passfet's size) closes the loop with FB on VOUT itself, so
* FB - VREF is the offset referred to the input, with 1 mA into a fixed load. The row
* input_offset judges offset_mv; gate_v (the pass gate's level) and supply_ua (the
* amplifier's own supply current, IB included, against its 40 uA budget) are for reading.

* supply, enables, reference and bias
vdd      vdd      0        {vdd}
veni     eni      0        {vdd}
venbi    enbi     0        0
vref     vref     0        0.67
ib       ib       0        2u

* amplifier and the loop
xdut     vdd      0        eni      enbi     ib       vout     vref     gate     vout     ea
xpass    vout     gate     vdd      vdd      sky130_fd_pr__pfet_01v8 w=660 l=0.19 nf=66 ad=95.7 as=98.6 pd=679.14 ps=699.72
iload    vout     0        1m

.control
* An operating point that only ngspice's transient fallback reaches is no operating point
* here: the fallback is off (step size 0). A failed op sets sim_status, and the deck then
* prints no figure, so the row has no value and fails.
optran 1 1 1 0 1u 0
op
if $sim_status = 0
  let offset = (v(vout) - v(vref)) * 1e3
  let gate_v = v(gate)
  let supply_ua = (-i(vdd) - 1m) * 1e6
  echo "offset_mv = $&offset"
  echo "gate_v = $&gate_v"
  echo "supply_ua = $&supply_ua"
else
  echo "no operating point: the offset is not measured"
end
quit
.endc
