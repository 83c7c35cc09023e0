* vref_dc.sp  vref block over the 16 trim codes, one mismatch draw
* typed out by benches/vref_dc_deck.py; edit the script, not this file

* picoampere nodes, as in the sign-off configuration
.option gmin=1e-17 abstol=1e-17 reltol=1e-4

* supply
vdd      vdd      0        {vdd}

* trim pins, static codes through 10 kOhm
vtrim0   drive0   0        0
rtrim0   drive0   trim0    10k
vtrim1   drive1   0        0
rtrim1   drive1   trim1    10k
vtrim2   drive2   0        0
rtrim2   drive2   trim2    10k
vtrim3   drive3   0        0
rtrim3   drive3   trim3    10k

* block, hold capacitor and the error amplifier's input gate (~50 fF)
xdut     vdd      0        trim0    trim1    trim2    trim3    vref     vref
xcref    vref     0        cref
xgate    vdd      vref     vdd      vdd      sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save v(vdd) v(vref) v(xdut.vmid) v(xdut.pw) i(vdd)

* trim high level from the supply; each op opens a new plot, so values are
* carried between plots in variables
op
let supply = v(vdd)
set vhigh = $&supply

* code 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
op
let vref_c0 = v(vref)
set vref_c0 = $&vref_c0
print vref_c0
let vmid_c0 = v(xdut.vmid)
let pw_c0 = v(xdut.pw)
let pw_margin_c0_mv = (v(xdut.vmid) - v(xdut.pw)) * 1e3
print vmid_c0 pw_c0 pw_margin_c0_mv

* code 1
alter vtrim0 dc = $vhigh
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
op
let vref_c1 = v(vref)
set vref_c1 = $&vref_c1
print vref_c1

* code 2
alter vtrim0 dc = 0
alter vtrim1 dc = $vhigh
alter vtrim2 dc = 0
alter vtrim3 dc = 0
op
let vref_c2 = v(vref)
set vref_c2 = $&vref_c2
print vref_c2

* code 3
alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = 0
alter vtrim3 dc = 0
op
let vref_c3 = v(vref)
set vref_c3 = $&vref_c3
print vref_c3

* code 4
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $vhigh
alter vtrim3 dc = 0
op
let vref_c4 = v(vref)
set vref_c4 = $&vref_c4
print vref_c4

* code 5
alter vtrim0 dc = $vhigh
alter vtrim1 dc = 0
alter vtrim2 dc = $vhigh
alter vtrim3 dc = 0
op
let vref_c5 = v(vref)
set vref_c5 = $&vref_c5
print vref_c5

* code 6
alter vtrim0 dc = 0
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = 0
op
let vref_c6 = v(vref)
set vref_c6 = $&vref_c6
print vref_c6

* code 7
alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = 0
op
let vref_c7 = v(vref)
set vref_c7 = $&vref_c7
print vref_c7

* code 8
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $vhigh
op
let vref_c8 = v(vref)
set vref_c8 = $&vref_c8
print vref_c8
let vmid = v(xdut.vmid)
let ivref_na = -i(vdd) * 1e9
print vmid ivref_na

* code 9
alter vtrim0 dc = $vhigh
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $vhigh
op
let vref_c9 = v(vref)
set vref_c9 = $&vref_c9
print vref_c9

* code 10
alter vtrim0 dc = 0
alter vtrim1 dc = $vhigh
alter vtrim2 dc = 0
alter vtrim3 dc = $vhigh
op
let vref_c10 = v(vref)
set vref_c10 = $&vref_c10
print vref_c10

* code 11
alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = 0
alter vtrim3 dc = $vhigh
op
let vref_c11 = v(vref)
set vref_c11 = $&vref_c11
print vref_c11

* code 12
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
op
let vref_c12 = v(vref)
set vref_c12 = $&vref_c12
print vref_c12

* code 13
alter vtrim0 dc = $vhigh
alter vtrim1 dc = 0
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
op
let vref_c13 = v(vref)
set vref_c13 = $&vref_c13
print vref_c13

* code 14
alter vtrim0 dc = 0
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
op
let vref_c14 = v(vref)
set vref_c14 = $&vref_c14
print vref_c14

* code 15
alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
op
let vref_c15 = v(vref)
set vref_c15 = $&vref_c15
print vref_c15
let vmid_c15 = v(xdut.vmid)
let pw_c15 = v(xdut.pw)
let pw_margin_c15_mv = (v(xdut.vmid) - v(xdut.pw)) * 1e3
print vmid_c15 pw_c15 pw_margin_c15_mv

* code 8 again: the draw must not have moved
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $vhigh
op
let vref_c8_again = v(vref)
set vref_c8_again = $&vref_c8_again
print vref_c8_again
let vref_c0 = $vref_c0
let vref_c1 = $vref_c1
let vref_c2 = $vref_c2
let vref_c3 = $vref_c3
let vref_c4 = $vref_c4
let vref_c5 = $vref_c5
let vref_c6 = $vref_c6
let vref_c7 = $vref_c7
let vref_c8 = $vref_c8
let vref_c9 = $vref_c9
let vref_c10 = $vref_c10
let vref_c11 = $vref_c11
let vref_c12 = $vref_c12
let vref_c13 = $vref_c13
let vref_c14 = $vref_c14
let vref_c15 = $vref_c15
let vref_c8_drift_mv = (vref_c8_again - vref_c8) * 1e3
print vref_c8_drift_mv

* range and largest step
let vref_range_mv = (vref_c15 - vref_c0) * 1e3
let step_min = vref_c1 - vref_c0
let step_max = vref_c1 - vref_c0
if (vref_c2 - vref_c1) < step_min
  let step_min = vref_c2 - vref_c1
end
if (vref_c2 - vref_c1) > step_max
  let step_max = vref_c2 - vref_c1
end
if (vref_c3 - vref_c2) < step_min
  let step_min = vref_c3 - vref_c2
end
if (vref_c3 - vref_c2) > step_max
  let step_max = vref_c3 - vref_c2
end
if (vref_c4 - vref_c3) < step_min
  let step_min = vref_c4 - vref_c3
end
if (vref_c4 - vref_c3) > step_max
  let step_max = vref_c4 - vref_c3
end
if (vref_c5 - vref_c4) < step_min
  let step_min = vref_c5 - vref_c4
end
if (vref_c5 - vref_c4) > step_max
  let step_max = vref_c5 - vref_c4
end
if (vref_c6 - vref_c5) < step_min
  let step_min = vref_c6 - vref_c5
end
if (vref_c6 - vref_c5) > step_max
  let step_max = vref_c6 - vref_c5
end
if (vref_c7 - vref_c6) < step_min
  let step_min = vref_c7 - vref_c6
end
if (vref_c7 - vref_c6) > step_max
  let step_max = vref_c7 - vref_c6
end
if (vref_c8 - vref_c7) < step_min
  let step_min = vref_c8 - vref_c7
end
if (vref_c8 - vref_c7) > step_max
  let step_max = vref_c8 - vref_c7
end
if (vref_c9 - vref_c8) < step_min
  let step_min = vref_c9 - vref_c8
end
if (vref_c9 - vref_c8) > step_max
  let step_max = vref_c9 - vref_c8
end
if (vref_c10 - vref_c9) < step_min
  let step_min = vref_c10 - vref_c9
end
if (vref_c10 - vref_c9) > step_max
  let step_max = vref_c10 - vref_c9
end
if (vref_c11 - vref_c10) < step_min
  let step_min = vref_c11 - vref_c10
end
if (vref_c11 - vref_c10) > step_max
  let step_max = vref_c11 - vref_c10
end
if (vref_c12 - vref_c11) < step_min
  let step_min = vref_c12 - vref_c11
end
if (vref_c12 - vref_c11) > step_max
  let step_max = vref_c12 - vref_c11
end
if (vref_c13 - vref_c12) < step_min
  let step_min = vref_c13 - vref_c12
end
if (vref_c13 - vref_c12) > step_max
  let step_max = vref_c13 - vref_c12
end
if (vref_c14 - vref_c13) < step_min
  let step_min = vref_c14 - vref_c13
end
if (vref_c14 - vref_c13) > step_max
  let step_max = vref_c14 - vref_c13
end
if (vref_c15 - vref_c14) < step_min
  let step_min = vref_c15 - vref_c14
end
if (vref_c15 - vref_c14) > step_max
  let step_max = vref_c15 - vref_c14
end
let vref_step_max_mv = step_max * 1e3
let vref_step_min_mv = step_min * 1e3
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
print vref_range_mv vref_step_max_mv vref_step_min_mv monotonic
.endc

.end
