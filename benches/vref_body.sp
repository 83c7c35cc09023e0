* orrtrimwake vref_body: M2's body against its source, drain and deep n-well
* ==============================================================================
* vref_body.sp  body reverse bias over codes, supply steps and power-on
* ==============================================================================
.include ../cells/cref.spice

* supply, stepped and ramped by alter on its pwl
vdd      vdd      0        dc {vdd} pwl(0 {vdd} 1 {vdd})

* trim pins from the supply, through 10 kOhm
vt0      t0_in    0        dc 0 pwl(0 0 1 0)
vt1      t1_in    0        dc 0 pwl(0 0 1 0)
vt2      t2_in    0        dc 0 pwl(0 0 1 0)
vt3      t3_in    0        dc 0 pwl(0 0 1 0)
rt0      t0_in    trim0    10k
rt1      t1_in    trim1    10k
rt2      t2_in    trim2    10k
rt3      t3_in    trim3    10k

* the cell, its hold capacitor and the amplifier's input gate
* The input pair's gate as in power-down: channel ends held at VSS, n-well on VDD
xdut     vdd      0        trim0    trim1    trim2    trim3    vref     vref
xcref    vref     0        cref
xinput   0        vref     0        vdd      sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
set noaskquit
save v(vdd) v(vref) v(xdut.vmid) v(xdut.pw)

* ------------------------------------------------------------------------------
* DC over the sixteen codes
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
set high = "$&supply"
set least_dc = 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vt0 dc = $&bit0*$high
  alter vt1 dc = $&bit1*$high
  alter vt2 dc = $&bit2*$high
  alter vt3 dc = $&bit3*$high
  op
  let margin = 1e3*min(v(xdut.vmid) - v(xdut.pw), v(vref) - v(xdut.pw))
  echo "margin_c{$code}_mv = $&margin"
  if margin < $least_dc
    set least_dc = "$&margin"
  end
end
echo "least_dc_mv = $least_dc"

* ------------------------------------------------------------------------------
* supply steps of 1 us, 1.6 -> 1.95 V and back, codes 0 and 15
* ------------------------------------------------------------------------------
set least_step = 1e6
foreach code 0 15
  foreach edge 1 0
    if $edge = 1
      set first = 1.6
      set last = 1.95
    else
      set first = 1.95
      set last = 1.6
    end
    compose supply values 0 $first 20e-6 $first 21e-6 $last
    if $code = 0
      compose drive values 0 0 20e-6 0 21e-6 0
    else
      compose drive values 0 $first 20e-6 $first 21e-6 $last
    end
    alter @vdd[pwl] = supply
    alter @vt0[pwl] = drive
    alter @vt1[pwl] = drive
    alter @vt2[pwl] = drive
    alter @vt3[pwl] = drive
    tran 20n 300u 0 100n
    let margin = 1e3*vecmin(min(v(xdut.vmid) - v(xdut.pw), v(vref) - v(xdut.pw)))
    let vref_move = 1e3*vecmax(abs(v(vref) - v(vref)[0]))
    echo "margin_step_{$edge}_c{$code}_mv = $&margin"
    echo "vref_step_{$edge}_c{$code}_mv = $&vref_move"
    if margin < $least_step
      set least_step = "$&margin"
    end
  end
end
echo "least_step_mv = $least_step"

* ------------------------------------------------------------------------------
* power-on: supply from 0 in 10 us, every node at 0, codes 0 and 15
* ------------------------------------------------------------------------------
* The margin is read from 1 us on. Before that VDD is under 10% of its value and
* every node sits within microvolts of 0, where the sign of the margin is noise.
set least_ramp = 1e6
set settled = 1
foreach code 0 15
  if $code = 0
    let bit = 0
  else
    let bit = 1
  end
  alter vdd dc = $high
  alter vt0 dc = $&bit*$high
  alter vt1 dc = $&bit*$high
  alter vt2 dc = $&bit*$high
  alter vt3 dc = $&bit*$high
  op
  let final = v(vref)
  set final = "$&final"
  compose supply values 0 0 10e-6 $high
  if $code = 0
    compose drive values 0 0 10e-6 0
  else
    compose drive values 0 0 10e-6 $high
  end
  alter @vdd[pwl] = supply
  alter @vt0[pwl] = drive
  alter @vt1[pwl] = drive
  alter @vt2[pwl] = drive
  alter @vt3[pwl] = drive
  tran 1u 10 0 10m uic
  let after = time ge 1u
  let margin = 1e3*vecmin(min(v(xdut.vmid) - v(xdut.pw), v(vref) - v(xdut.pw)) + 1*(1 - after))
  let error = abs(v(vref)/$final - 1)
  let outside = error gt 0.01
  let last_out = vecmax(time*outside)
  let end_error = 100*error[length(error) - 1]
  echo "margin_ramp_c{$code}_mv = $&margin"
  echo "vref_settle_c{$code}_s = $&last_out"
  echo "vref_end_error_c{$code}_pct = $&end_error"
  if margin < $least_ramp
    set least_ramp = "$&margin"
  end
  if end_error > 1
    set settled = 0
  end
end
echo "least_ramp_mv = $least_ramp"

* least of all; a ramp that ends outside 1% of the operating point gives no figure
if $settled = 1
  let least = min(min($least_dc, $least_step), $least_ramp)
  echo "least_margin_mv = $&least"
else
  echo "power-on: VREF did not settle within 1% in 10 s"
end
.endc
.end
