* orrtrimwake ref_start: reference power-on and trim-step settling, EN low
* ==============================================================================
* ref_start.sp  reference power-on and full-scale trim steps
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
rt0      t0_in    trim0    10k
rt1      t1_in    trim1    10k
rt2      t2_in    trim2    10k
rt3      t3_in    trim3    10k

* one rail powered down, with its wire loads and load
xdut     vdd      0        en       trim0    trim1    trim2    trim3    vout     rail
xwires   xdut.vref xdut.fb xdut.gate xdut.eni xdut.enbi xdut.ib 0 wire_loads_rf
xcl      vout     0        load_cap

.control
set noaskquit
set wr_singlescale
save v(vdd) v(xdut.vref) v(xdut.xvref.pw) v(xdut.xvref.vmid)
op
let supply = v(vdd)
set high = "$&supply"
set started = 1

* ------------------------------------------------------------------------------
* power-on at codes 0, 8 and 15, every node at 0
* ------------------------------------------------------------------------------
* VREF counts as settled within 1% of its operating point, and PW within 1% of VMID,
* a sixth of a tap step: PW's own operating point is 0 V at code 15
set longest = 0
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
  op
  let ref_final = v(xdut.vref)
  let pw_final = v(xdut.xvref.pw)
  let pw_band = 0.01*v(xdut.xvref.vmid)
  set ref_final = "$&ref_final"
  set pw_final = "$&pw_final"
  set pw_band = "$&pw_band"
  compose supply values 0 0 10e-6 $high
  compose low values 0 0 10e-6 $level
  compose upper values 0 0 10e-6 $top
  alter @vdd[pwl] = supply
  alter @vt0[pwl] = low
  alter @vt1[pwl] = low
  alter @vt2[pwl] = low
  alter @vt3[pwl] = upper
  tran 1u 60 0 10m uic
  let ref_out = abs(v(xdut.vref)/$ref_final - 1) gt 0.01
  let pw_out = abs(v(xdut.xvref.pw) - $pw_final) gt $pw_band
  let ref_settle = vecmax(time*ref_out)
  let pw_settle = vecmax(time*pw_out)
  let ref_end = ref_out[length(ref_out) - 1]
  let pw_end = pw_out[length(pw_out) - 1]
  echo "vref_power_on_c{$code}_s = $&ref_settle"
  echo "pw_power_on_c{$code}_s = $&pw_settle"
  if $code = 8
    wrdata power_on.txt v(xdut.vref) v(xdut.xvref.vmid) v(xdut.xvref.pw)
  end
  if ref_end + pw_end > 0
    set started = 0
  end
  let slowest = max(max(ref_settle, pw_settle), $longest)
  set longest = "$&slowest"
end

* ------------------------------------------------------------------------------
* full-scale trim steps from a settled reference: code 0 -> 15, then 15 -> 0
* ------------------------------------------------------------------------------
compose supply values 0 $high 1 $high
alter @vdd[pwl] = supply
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
  op
  let ref_final = v(xdut.vref)
  let pw_final = v(xdut.xvref.pw)
  let pw_band = 0.01*v(xdut.xvref.vmid)
  set ref_final = "$&ref_final"
  set pw_final = "$&pw_final"
  set pw_band = "$&pw_band"
  tran 1u 20 0 10m
  let ref_out = abs(v(xdut.vref)/$ref_final - 1) gt 0.01
  let pw_out = abs(v(xdut.xvref.pw) - $pw_final) gt $pw_band
  let ref_settle = vecmax(time*ref_out) - 1e-3
  let pw_settle = vecmax(time*pw_out) - 1e-3
  let ref_end = ref_out[length(ref_out) - 1]
  let pw_end = pw_out[length(pw_out) - 1]
  let slowest = max(max(ref_settle, pw_settle), $longest)
  set longest = "$&slowest"
  if $direction = 1
    echo "vref_trim_up_s = $&ref_settle"
    echo "pw_trim_up_s = $&pw_settle"
  else
    echo "vref_trim_down_s = $&ref_settle"
    echo "pw_trim_down_s = $&pw_settle"
  end
  if ref_end + pw_end > 0
    set started = 0
  end
end
* longest settling of all five events, the figure of row ref_settle
let settle_ms = 1e3*$longest
echo "settle_ms = $&settle_ms"
echo "started = $started"
.endc
.end
