* orrtrimwake stability: loop gain by Tian's probe at FB, loads 0 to 5 mA
* ==============================================================================
* stability.sp  loop gain and phase margin over load
* ==============================================================================
* The main loop is broken at FB, between the divider tap and the amplifier input.
* The Cc loop (VOUT to the cascode node) is local to the amplifier and stays closed,
* so the figures are those of the regulation loop, whose UGF is gm(in) x beta / Cc.
* Tian's two-run probe is exact for the bilateral break, so no idealised break is needed.
.include fixture.spice

* supply and pins
vsup   VDD    0      {vdd}
vgnd   VSS    0      0
ven    enpin  0      {vdd}
ren    enpin  EN     1k
vhigh  trimh  0      {vdd}
vlow   triml  0      0
rtrim0 triml  TRIM0  10k
rtrim1 triml  TRIM1  10k
rtrim2 triml  TRIM2  10k
rtrim3 trimh  TRIM3  10k                 $ code 8

* blocks, nets as in the top level
xvref  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF vref
xcref  VREF VSS cref
xenbuf VDD VSS EN ENI ENBI enbuf
xbias  VDD VSS ENI ENBI IB bias
xea    VDD VSS ENI ENBI IB FBAMP VREF GATE VOUT ea
xpass  VDD VSS ENI ENBI GATE VOUT passfet
xfb    VOUT FB VSS fbdiv

* estimated wire loads, as in the top level
cw_vref VREF  VSS 20f
cw_fb   FB    VSS 10f
cw_gate GATE  VSS 40f
cw_eni  ENI   VSS 15f
cw_enbi ENBI  VSS 15f

* probe: series source from the divider tap, shunt current into the tap
vprobe FB     FBAMP  dc 0 ac 1
iprobe 0      FB     dc 0 ac 0

* load: 100 pF and a current sink
xcl    VOUT   VSS    load_cap
iload  VOUT   VSS    dc 1m

.control
set noaskquit
compose loads  values 0.1m 0.3m 1m 3m 5m 0
set tags = ( load_0p1ma load_0p3ma load_1ma load_3ma load_5ma load_0ma )
let nload  = 6
let pm_min = 1000
let gm_min = 1000
let ugf_1ma = 0
let pm_0ma  = 0
let k = 0
while k < nload
  let load = loads[k]
  let kk = k + 1
  set tag = $tags[$&kk]
  alter iload dc = $&load

  * voltage injection, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 10 1g
  set vrun = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 10 1g

  * Tian: return ratio, positive for negative feedback
  let dd = 2*({$vrun}.i(vprobe)*v(fb) - {$vrun}.v(fb)*i(vprobe)) + {$vrun}.v(fb) + i(vprobe)
  let tl = -1/(1 - 1/dd)
  let mag = db(tl)
  let ph  = cph(tl)*180/pi
  let ph  = ph - 360*floor((ph[0] + 180)/360)
  let f   = frequency

  * unity-gain crossing (first), interpolated in log frequency
  let n = length(mag)
  let ugf = 0
  let pm = -1000
  let i = 0
  while i < n - 1
    if ugf = 0
      if mag[i] >= 0
        if mag[i+1] < 0
          let a = mag[i]/(mag[i] - mag[i+1])
          let ugf = real(f[i])*exp(a*ln(real(f[i+1])/real(f[i])))
          let pm = 180 + ph[i] + a*(ph[i+1] - ph[i])
        end
      end
    end
    let i = i + 1
  end

  * phase crossing of -180 degrees; without one, margin at the top frequency
  let gm = -mag[n-1]
  let found = 0
  let i = 0
  while i < n - 1
    if found = 0
      if ph[i] > -180
        if ph[i+1] <= -180
          let a = (ph[i] + 180)/(ph[i] - ph[i+1])
          let gm = -(mag[i] + a*(mag[i+1] - mag[i]))
          let found = 1
        end
      end
    end
    let i = i + 1
  end

  let ugf_load = ugf/1e6
  echo "pm_{$tag}_deg = $&pm"
  echo "ugf_{$tag}_mhz = $&ugf_load"
  echo "gm_{$tag}_db = $&gm"
  if load > 0
    if pm < pm_min
      let pm_min = pm
    end
    if gm < gm_min
      let gm_min = gm
    end
  else
    let pm_0ma = pm
  end
  if load = 1m
    let ugf_1ma = ugf
  end
  let k = k + 1
end

let ugf_mhz = ugf_1ma/1e6
echo "pm_deg = $&pm_min"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_0ma_deg = $&pm_0ma"
echo "gm_db = $&gm_min"
.endc
.end
