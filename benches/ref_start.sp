* orrtrimwake ref_start: reference power-on and full-scale trim steps with the assist, EN low
* ==============================================================================
* ref_start.sp  reference power-on, trim steps, assist and ready
* ==============================================================================
.include ../top/rail.spice
.include fixture.spice
.include wire_loads.spice

* supply and pins, ramped and stepped by alter on their pwl
vdd      vdd      0        dc {vdd} pwl(0 {vdd} 1 {vdd})
ven      en       0        dc 0
vt0      t0_in    0        dc 0 pwl(0 0 1 0)
vt1      t1_in    0        dc 0 pwl(0 0 1 0)
vt2      t2_in    0        dc 0 pwl(0 0 1 0)
vt3      t3_in    0        dc {vdd} pwl(0 {vdd} 1 {vdd})
vbias    bias_in  0        dc 0 pwl(0 0 1 0)
vdrive   drive_in 0        dc 0 pwl(0 0 1 0)
vtimer   timer_in 0        dc 0 pwl(0 0 1 0)
vtap     tap_in   0        dc 0 pwl(0 0 1 0)
rt0      t0_in    trim0    10k
rt1      t1_in    trim1    10k
rt2      t2_in    trim2    10k
rt3      t3_in    trim3    10k
rbias    bias_in  bias_pin 10k
rdrive   drive_in drive_pin 10k
rtimer   timer_in timer_pin 10k
rtap     tap_in   tap_pin  10k

* one rail powered down, with its wire loads and load; each tick into a logic input
* The pin nets are named apart from the cells (bias is one), whose names the sign-off reads
xdut     vdd      0        en       trim0    trim1    trim2    trim3    bias_pin drive_pin timer_pin tap_pin
+        vout     tick     tick_tap rail
xwires   xdut.vref xdut.fb xdut.gate xdut.eni xdut.enbi xdut.ib xdut.sel xdut.pw 0 wire_loads_rf
xcl      vout     0        load_cap
xtick    vdd      0        tick     tick_seen en_driver
xtickt   vdd      0        tick_tap tick_tap_seen en_driver

.control
set noaskquit
set wr_singlescale
save v(vdd) v(xdut.vref) v(xdut.pw) v(xdut.xvref.vmid) v(tick) v(tick_tap)
op
let supply = v(vdd)
set high = "$&supply"
let half_supply = 0.5*v(vdd)
set half = "$&half_supply"
set started = 1

* ------------------------------------------------------------------------------
* sequence of trimreg (logic/trimreg.sv), in cycles of its 32.768 kHz clock
* ------------------------------------------------------------------------------
* Both timers rise on reset release (10 us, the end of the ramp), or one edge after a write,
* which changes the code and raises BIAS on its own edge. A tick is counted two edges after the first edge
* that sees it (two-flop synchroniser) and its timer is low for one cycle, so a tick takes
* ceil(tick / cycle) + 3 cycles. After power-on BIAS rises 32 cycles after reset release and
* DRIVE 32 cycles later; after a write DRIVE rises on the first counted core tick. DRIVE stays
* low at codes 13 to 15. The sequence ends on the edge that counts the last tick of both counts,
* after power-on not before the edge on which DRIVE rises and after a write to codes 13 to 15 not before 100
* cycles: DRIVE falls there, BIAS one cycle later, and ready rises one more cycle later.
* The timers are held low in the event runs below: their only path to the reference is the
* supply, an ideal source here, and their ticks come from the tick run.
set cycle = 30.517578125e-6
set reset_release = 10e-6
set start_cycles = 32
set bias_cycles = 32
set power_core = 6
set power_tap = 22
set drive_core = 2
set drive_tap = 15
set plain_core = 3
set plain_tap = 0
set plain_min = 100

* ------------------------------------------------------------------------------
* one tick of each timer on a settled reference, code 8
* ------------------------------------------------------------------------------
compose timer_wave values 0 0 1e-3 0 1.0001e-3 $high
alter @vtimer[pwl] = timer_wave
alter @vtap[pwl] = timer_wave
tran 10u 0.6 0 1m
let above = v(tick) gt $half
let tick_at = vecmin(time*above + 1e3*(1 - above))
let tick_s = tick_at - 1e-3
let above = v(tick_tap) gt $half
let tap_at = vecmin(time*above + 1e3*(1 - above))
let tap_s = tap_at - 1e-3
if tick_s gt 0.5
  set started = 0
end
if tap_s gt 0.5
  set started = 0
end
let tick_ms = 1e3*tick_s
let tap_tick_ms = 1e3*tap_s
echo "tick_ms = $&tick_ms"
echo "tap_tick_ms = $&tap_tick_ms"
let core_cycles = ceil(tick_s/$cycle) + 3
let tap_cycles = ceil(tap_s/$cycle) + 3
set core_cycles = "$&core_cycles"
set tap_cycles = "$&tap_cycles"
compose timer_wave values 0 0 1 0
alter @vtimer[pwl] = timer_wave
alter @vtap[pwl] = timer_wave
alter vtimer dc = 0
alter vtap dc = 0

* ------------------------------------------------------------------------------
* power-on at codes 0, 8 and 15, every node at 0
* ------------------------------------------------------------------------------
* VREF counts as settled within 1% of its operating point, and PW within 1% of VMID,
* a sixth of a tap step: PW's own operating point is 0 V at code 15
set longest = 0
set power_longest = 0
set ratio_low = 100
set ratio_high = 0
foreach code 0 8 15
  if $code = 0
    set level = 0
    set top = 0
  end
  if $code = 8
    set level = 0
    set top = $high
  end
  if $code = 15
    set level = $high
    set top = $high
  end
  alter vdd dc = $high
  alter vt0 dc = $level
  alter vt1 dc = $level
  alter vt2 dc = $level
  alter vt3 dc = $top
  alter vbias dc = 0
  alter vdrive dc = 0
  op
  let ref_final = v(xdut.vref)
  let pw_final = v(xdut.pw)
  let pw_band = 0.01*v(xdut.xvref.vmid)
  set ref_final = "$&ref_final"
  set pw_final = "$&pw_final"
  set pw_band = "$&pw_band"

  * assist and ready times of this power-on
  let bias_on = $reset_release + $start_cycles*$cycle
  let drive_on = $reset_release + ($start_cycles + $bias_cycles)*$cycle
  let done = max(max($power_core*$core_cycles, $power_tap*$tap_cycles) - 1, $start_cycles + $bias_cycles)
  let drive_off = $reset_release + done*$cycle
  let bias_off = drive_off + $cycle
  let ready_at = drive_off + 2*$cycle
  let drive_level = $high
  if $code = 15
    let drive_level = 0
  end
  * at least 3.5 s, so that a power-on slower than row ref_power_on's limit shows as such
  let stop = max(4*ready_at, 3.5)
  set ready_at = "$&ready_at"
  compose supply values 0 0 10e-6 $high
  compose low values 0 0 10e-6 $level
  compose upper values 0 0 10e-6 $top
  let bias_edge = bias_on + 1e-7
  let bias_end = bias_off + 1e-7
  let drive_edge = drive_on + 1e-7
  let drive_end = drive_off + 1e-7
  compose bias_wave values 0 0 $&bias_on 0 $&bias_edge $high $&bias_off $high $&bias_end 0
  compose drive_wave values 0 0 $&drive_on 0 $&drive_edge $&drive_level $&drive_off $&drive_level $&drive_end 0
  alter @vdd[pwl] = supply
  alter @vt0[pwl] = low
  alter @vt1[pwl] = low
  alter @vt2[pwl] = low
  alter @vt3[pwl] = upper
  alter @vbias[pwl] = bias_wave
  alter @vdrive[pwl] = drive_wave
  tran 1u $&stop 0 5m uic
  let ref_out = abs(v(xdut.vref)/$ref_final - 1) gt 0.01
  let pw_out = abs(v(xdut.pw) - $pw_final) gt $pw_band
  let ref_settle = vecmax(time*ref_out)
  let pw_settle = vecmax(time*pw_out)
  let ref_end = ref_out[length(ref_out) - 1]
  let pw_end = pw_out[length(pw_out) - 1]
  let settle = max(ref_settle, pw_settle)
  let ratio = $ready_at/settle
  echo "vref_power_on_c{$code}_s = $&ref_settle"
  echo "pw_power_on_c{$code}_s = $&pw_settle"
  echo "ready_power_on_c{$code}_s = $ready_at"
  echo "ready_ratio_power_on_c{$code} = $&ratio"
  if $code = 8
    wrdata power_on.txt v(xdut.vref) v(xdut.xvref.vmid) v(xdut.pw)
  end
  if ref_end + pw_end > 0
    set started = 0
  end
  let slowest = max(settle, $longest)
  set longest = "$&slowest"
  let slowest = max(settle, $power_longest)
  set power_longest = "$&slowest"
  * trimreg resets to code 8, so ready after power-on is judged at code 8 alone
  if $code = 8
    let lowest = min(ratio, $ratio_low)
    set ratio_low = "$&lowest"
    let highest = max(ratio, $ratio_high)
    set ratio_high = "$&highest"
  end
end

* ------------------------------------------------------------------------------
* full-scale trim steps from a settled reference: code 0 -> 15, then 15 -> 0
* ------------------------------------------------------------------------------
* The write lands at 1 ms: the code changes at the pins and BIAS rises on the same edge.
compose supply values 0 $high 1 $high
alter @vdd[pwl] = supply
set write_at = 1e-3
foreach direction 1 0
  if $direction = 1
    compose drive values 0 0 1e-3 0 1.0001e-3 $high
  else
    compose drive values 0 $high 1e-3 $high 1.0001e-3 0
  end
  alter @vt0[pwl] = drive
  alter @vt1[pwl] = drive
  alter @vt2[pwl] = drive
  alter @vt3[pwl] = drive
  if $direction = 1
    alter vt0 dc = $high
    alter vt1 dc = $high
    alter vt2 dc = $high
    alter vt3 dc = $high
  else
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
  end
  alter vbias dc = 0
  alter vdrive dc = 0
  op
  let ref_final = v(xdut.vref)
  let pw_final = v(xdut.pw)
  let pw_band = 0.01*v(xdut.xvref.vmid)
  set ref_final = "$&ref_final"
  set pw_final = "$&pw_final"
  set pw_band = "$&pw_band"

  * the timers rise one edge after the write's; code 15 (up) leaves DRIVE low and takes the
  * plain counts and floor
  let bias_on = $write_at
  let drive_on = $write_at + $core_cycles*$cycle
  let done = max($drive_core*$core_cycles, $drive_tap*$tap_cycles)
  let drive_level = $high
  if $direction = 1
    let done = max(max($plain_core*$core_cycles, $plain_tap*$tap_cycles), $plain_min)
    let drive_level = 0
  end
  let drive_off = $write_at + done*$cycle
  let bias_off = drive_off + $cycle
  let ready_at = drive_off + 2*$cycle - $write_at
  let stop = $write_at + max(4*ready_at, 1)
  set ready_at = "$&ready_at"
  let bias_edge = bias_on + 1e-7
  let bias_end = bias_off + 1e-7
  let drive_edge = drive_on + 1e-7
  let drive_end = drive_off + 1e-7
  compose bias_wave values 0 0 $&bias_on 0 $&bias_edge $high $&bias_off $high $&bias_end 0
  compose drive_wave values 0 0 $&drive_on 0 $&drive_edge $&drive_level $&drive_off $&drive_level $&drive_end 0
  alter @vbias[pwl] = bias_wave
  alter @vdrive[pwl] = drive_wave
  tran 1u $&stop 0 5m
  let ref_out = abs(v(xdut.vref)/$ref_final - 1) gt 0.01
  let pw_out = abs(v(xdut.pw) - $pw_final) gt $pw_band
  let ref_settle = vecmax(time*ref_out) - $write_at
  let pw_settle = vecmax(time*pw_out) - $write_at
  let ref_end = ref_out[length(ref_out) - 1]
  let pw_end = pw_out[length(pw_out) - 1]
  let settle = max(ref_settle, pw_settle)
  let ratio = $ready_at/settle
  let slowest = max(settle, $longest)
  set longest = "$&slowest"
  let lowest = min(ratio, $ratio_low)
  set ratio_low = "$&lowest"
  let highest = max(ratio, $ratio_high)
  set ratio_high = "$&highest"
  if $direction = 1
    echo "vref_trim_up_s = $&ref_settle"
    echo "pw_trim_up_s = $&pw_settle"
    echo "ready_trim_up_s = $ready_at"
    echo "ready_ratio_trim_up = $&ratio"
  else
    echo "vref_trim_down_s = $&ref_settle"
    echo "pw_trim_down_s = $&pw_settle"
    echo "ready_trim_down_s = $ready_at"
    echo "ready_ratio_trim_down = $&ratio"
  end
  if ref_end + pw_end > 0
    set started = 0
  end
end

* longest settling of all five events (row ref_settle), of the power-on events, and the
* lowest and highest ratio of ready time to settling time over power-on at code 8 and the
* two trim steps
let settle_ms = 1e3*$longest
let power_on_ms = 1e3*$power_longest
echo "settle_ms = $&settle_ms"
echo "power_on_ms = $&power_on_ms"
echo "ready_ratio_low = $ratio_low"
echo "ready_ratio_high = $ratio_high"
echo "started = $started"
.endc
.end
