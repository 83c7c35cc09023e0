* orrtrimwake vref_body: junctions of the reference core, M2's body first
* ==============================================================================
* vref_body.sp  junction reverse bias over codes, steps, power-on and trim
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

* the cell with its assist idle, its hold capacitor and the amplifier's input gate
* The input pair's gate as in power-down: channel ends held at VSS, n-well on VDD
xdut     vdd      0        trim0    trim1    trim2    trim3
+        vref     sel      pw       vref
xassist  vdd      0        0        0        0        0        sel      pw       tick     tick_tap refassist
xcref    vref     0        cref
xinput   0        vref     0        vdd      sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

.control
set noaskquit

* ------------------------------------------------------------------------------
* junctions
* ------------------------------------------------------------------------------
* Each margin is the reverse bias of one junction, negative when it is forward.
* Figures are rounded to 1 uV, because a node that an on switch ties to VSS sits at
* zero bias and its sign there is solver noise.

* tree nodes against VSS and against the tree PMOS wells on VREF
set tree = ( tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 )
set tree = ( $tree level1_0 level1_1 level1_2 level1_3 level1_4 level1_5 level1_6 level1_7 )
set tree = ( $tree level2_0 level2_1 level2_2 level2_3 level3_0 level3_1 )
save v(vdd) v(vref) v(xdut.vmid) v(xdut.m3_1) v(xdut.m3_2) v(xdut.m3_3)

* VMID and M3's stack nodes against VSS
* ngspice parses nested min() in exponential time, so the junctions are kept as a
* list of terms and folded one at a time.
set terms = ( v(xdut.vmid) v(xdut.m3_1) v(xdut.m3_2) v(xdut.m3_3) )
foreach node $tree
  save v(xdut.$node)
  set terms = ( $terms v(xdut.$node) v(vref)-v(xdut.$node) )
end

* the tree's output SEL and the body node PW are pins of the cell, joined by the assist's cut
save v(sel) v(pw)
set terms = ( $terms v(sel) v(vref)-v(sel) v(pw) )

* ladder drains against their own wells on the tap above
* Ladder 0 drains into VSS, so its junction is tap 1 against VSS, listed with the tree.
set below = tap1
foreach node tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vmid
  set terms = ( $terms v(xdut.$node)-v(xdut.$below) )
  set below = $node
end

* M2's source on VMID, drain and deep n-well on VREF
set body = "min(v(xdut.vmid)-v(pw),v(vref)-v(pw))"
set terms = ( $terms v(xdut.vmid)-v(pw) )

* Every analysis starts from an empty plot (destroy all), so a run that fails to
* converge or stops short leaves no vectors to read. It voids its event's figures
* and the least of all.
set complete = 1

* ------------------------------------------------------------------------------
* DC over the sixteen codes
* ------------------------------------------------------------------------------
op
set high = 0
let supply = v(vdd)
if supply > 1
  set high = "$&supply"
end
if $high = 0
  echo "no operating point at the supply"
  set complete = 0
end
set failed = 0
set least_dc = 1e6
set least_junction_dc = 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vt0 dc = $&bit0*$high
  alter vt1 dc = $&bit1*$high
  alter vt2 dc = $&bit2*$high
  alter vt3 dc = $&bit3*$high
  destroy all
  op
  set run_ok = 0
  let vref_dc = v(vref)
  if vref_dc > 0.1
    set run_ok = 1
  end
  if $run_ok = 1
    let margin = 1e3*$body
    let junction = $body
    foreach term $terms
      let junction = min(junction, $term)
    end
    let junction = 1e-3*floor(1e6*junction + 0.5)
    let vref_dc = 1e3*vref_dc
    echo "vref_c{$code}_mv = $&vref_dc"
    echo "margin_c{$code}_mv = $&margin"
    echo "junction_c{$code}_mv = $&junction"
    if margin < $least_dc
      set least_dc = "$&margin"
    end
    if junction < $least_junction_dc
      set least_junction_dc = "$&junction"
    end
  else
    echo "code $code: no operating point"
    set failed = 1
    set complete = 0
  end
end
if $failed = 0
  echo "least_dc_mv = $least_dc"
  echo "least_junction_dc_mv = $least_junction_dc"
end

* ------------------------------------------------------------------------------
* supply steps of 1 us, 1.6 -> 1.95 V and back, codes 0 and 15
* ------------------------------------------------------------------------------
set failed = 0
set least_step = 1e6
set least_junction_step = 1e6
foreach code 0 15
  foreach edge 1 0
    if $edge = 1
      set first = 1.6
      set last = 1.95
    else
      set first = 1.95
      set last = 1.6
    end
    destroy all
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
    set run_ok = 0
    let reached = time[length(time) - 1]
    if reached > 299.9e-6
      set run_ok = 1
    end
    if $run_ok = 1
      let margin = 1e3*vecmin($body)
      let junction = $body
      set weakest = "$body"
      let weakest_least = vecmin($body)
      foreach term $terms
        let junction = min(junction, $term)
        if vecmin($term) < weakest_least
          let weakest_least = vecmin($term)
          set weakest = "$term"
        end
      end
      let junction = 1e-3*floor(1e6*vecmin(junction) + 0.5)
      echo "supply step $edge at code $code, weakest junction: $weakest"
      let vref_move = 1e3*vecmax(abs(v(vref) - v(vref)[0]))
      echo "margin_step_{$edge}_c{$code}_mv = $&margin"
      echo "junction_step_{$edge}_c{$code}_mv = $&junction"
      echo "vref_step_{$edge}_c{$code}_mv = $&vref_move"
      if margin < $least_step
        set least_step = "$&margin"
      end
      if junction < $least_junction_step
        set least_junction_step = "$&junction"
      end
    else
      echo "supply step $edge at code $code stopped short"
      set failed = 1
      set complete = 0
    end
  end
end
if $failed = 0
  echo "least_step_mv = $least_step"
  echo "least_junction_step_mv = $least_junction_step"
end

* ------------------------------------------------------------------------------
* power-on: supply from 0 in 10 us, every node at 0, codes 0 and 15
* ------------------------------------------------------------------------------
* Power-on counts from the ramp's end. The ramp counts from 1 us, where VDD passes
* 10% of its value (before that every node sits within microvolts of 0 and the sign
* of a margin is noise), and enters the least margins only when it is negative.
set failed = 0
set least_power = 1e6
set least_ramp = 1e6
set least_junction_power = 1e6
set least_junction_ramp = 1e6
foreach code 0 15
  destroy all
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  alter vdd dc = $high
  alter vt0 dc = $&bit0*$high
  alter vt1 dc = $&bit1*$high
  alter vt2 dc = $&bit2*$high
  alter vt3 dc = $&bit3*$high
  op
  set run_ok = 0
  let final = v(vref)
  if final > 0.1
    set run_ok = 1
  end
  set final = "$&final"
  compose supply values 0 0 10e-6 $high
  alter @vdd[pwl] = supply
  let level = bit0*$high
  compose drive values 0 0 10e-6 $&level
  alter @vt0[pwl] = drive
  let level = bit1*$high
  compose drive values 0 0 10e-6 $&level
  alter @vt1[pwl] = drive
  let level = bit2*$high
  compose drive values 0 0 10e-6 $&level
  alter @vt2[pwl] = drive
  let level = bit3*$high
  compose drive values 0 0 10e-6 $&level
  alter @vt3[pwl] = drive
  destroy all
  tran 1u 10 0 10m uic
  let reached = time[length(time) - 1]
  set reached_end = 0
  if reached > 9.999
    set reached_end = 1
  end
  if $reached_end = 0
    set run_ok = 0
  end
  if $run_ok = 1
    let ramp = (time ge 1u)*(time lt 10u)
    let after = time ge 10u
    let margin = 1e3*vecmin($body + 1*(1 - after))
    let margin_ramp = 1e3*vecmin($body + 1*(1 - ramp))
    let junction = $body
    set weakest = "$body"
    let weakest_least = vecmin($body + 1*(1 - after))
    foreach term $terms
      let junction = min(junction, $term)
      if vecmin($term + 1*(1 - after)) < weakest_least
        let weakest_least = vecmin($term + 1*(1 - after))
        set weakest = "$term"
      end
    end
    let junction_ramp = 1e-3*floor(1e6*vecmin(junction + 1*(1 - ramp)) + 0.5)
    let junction = 1e-3*floor(1e6*vecmin(junction + 1*(1 - after)) + 0.5)
    echo "power-on at code $code, weakest junction after the ramp: $weakest"
    let error = abs(v(vref)/$final - 1)
    let outside = error gt 0.01
    let last_out = vecmax(time*outside)
    let end_error = 100*error[length(error) - 1]
    echo "margin_power_c{$code}_mv = $&margin"
    echo "margin_ramp_c{$code}_mv = $&margin_ramp"
    echo "junction_power_c{$code}_mv = $&junction"
    echo "junction_ramp_c{$code}_mv = $&junction_ramp"
    echo "vref_settle_c{$code}_s = $&last_out"
    echo "vref_end_error_c{$code}_pct = $&end_error"
    if margin < $least_power
      set least_power = "$&margin"
    end
    if margin_ramp < $least_ramp
      set least_ramp = "$&margin_ramp"
    end
    if junction < $least_junction_power
      set least_junction_power = "$&junction"
    end
    if junction_ramp < $least_junction_ramp
      set least_junction_ramp = "$&junction_ramp"
    end
    if end_error > 1
      echo "power-on at code $code: VREF did not settle within 1% in 10 s"
      set failed = 1
      set complete = 0
    end
  else
    echo "power-on at code $code stopped short"
    set failed = 1
    set complete = 0
  end
end
if $failed = 0
  echo "least_power_mv = $least_power"
  echo "least_ramp_mv = $least_ramp"
  echo "least_junction_power_mv = $least_junction_power"
  echo "least_junction_ramp_mv = $least_junction_ramp"
end

* ------------------------------------------------------------------------------
* full-scale trim steps, 0 -> 15 and 15 -> 0, edges of 100 ns at 20 us
* ------------------------------------------------------------------------------
alter vdd dc = $high
compose supply values 0 $high 1 $high
alter @vdd[pwl] = supply
foreach edge 1 0
  destroy all
  if $edge = 1
    compose drive values 0 0 20e-6 0 20.1e-6 $high
  else
    compose drive values 0 $high 20e-6 $high 20.1e-6 0
  end
  alter @vt0[pwl] = drive
  alter @vt1[pwl] = drive
  alter @vt2[pwl] = drive
  alter @vt3[pwl] = drive
  tran 20n 10m 0 10u
  set run_ok = 0
  let reached = time[length(time) - 1]
  if reached > 9.999e-3
    set run_ok = 1
  end
  if $run_ok = 1
    let junction = $body
    set weakest = "$body"
    let weakest_least = vecmin($body)
    foreach term $terms
      let junction = min(junction, $term)
      if vecmin($term) < weakest_least
        let weakest_least = vecmin($term)
        set weakest = "$term"
      end
    end
    let junction = 1e-3*floor(1e6*vecmin(junction) + 0.5)
    echo "trim step $edge, weakest junction: $weakest"
    if $edge = 1
      echo "least_junction_trim_up_mv = $&junction"
      set least_junction_up = "$&junction"
    else
      echo "least_junction_trim_down_mv = $&junction"
      set least_junction_down = "$&junction"
    end
  else
    echo "trim step $edge stopped short"
    set complete = 0
  end
end

* ------------------------------------------------------------------------------
* least of all
* ------------------------------------------------------------------------------
if $complete = 1
  let least = min(min($least_dc, $least_step), $least_power)
  if $least_ramp < 0
    let least = min(least, $least_ramp)
  end
  echo "least_margin_mv = $&least"
  let least = min(min($least_junction_dc, $least_junction_step), $least_junction_power)
  let least = min(min(least, $least_junction_up), $least_junction_down)
  if $least_junction_ramp < 0
    let least = min(least, $least_junction_ramp)
  end
  echo "least_junction_mv = $&least"
else
  echo "a run failed or did not settle: no least margins"
end
.endc
.end
