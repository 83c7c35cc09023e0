* orrtrimwake refassist_follow: follower offset, idle current and one tick of each timer
* ==============================================================================
* refassist_follow.sp  settling assist on a tap's impedance and the hold MIM
* ==============================================================================

* supply
vdd      vdd      0        dc {vdd}

* SEL on a tap's impedance, PW on the hold capacitor
vtap     tap      0        dc 0.18
rtap     tap      sel      1T
xhold    pw       0        sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* inputs through 10 kOhm, 100 ns edges: idle to 1 ms, then BIAS, DRIVE and both timers high
vbias    bias_in  0        dc 0 pwl(0 0 1m 0 1.0001m {vdd})
vdrive   drive_in 0        dc 0 pwl(0 0 1.05m 0 1.0501m {vdd})
vtimer   timer_in 0        dc 0 pwl(0 0 1m 0 1.0001m {vdd})
vtaprun  tap_in   0        dc 0 pwl(0 0 1m 0 1.0001m {vdd})
rbias    bias_in  bias     10k
rdrive   drive_in drive    10k
rtimer   timer_in timer    10k
rtap_run tap_in   tap_run  10k

xdut     vdd      0        bias     drive    timer    tap_run  sel      pw       tick     tick_tap refassist

.control
set noaskquit
save v(vdd) v(sel) v(pw) v(tick) v(tick_tap) i(vdd)
tran 10u 151m 0 200u

* idle: every input low, the supply's current over the last half millisecond before 1 ms
meas tran iq avg i(vdd) from=0.5m to=0.99m
let idle_pa = -1e12*iq

* follower: PW against SEL at the end, and 50 ms before it
meas tran pw_end find v(pw) at=151m
meas tran sel_end find v(sel) at=151m
meas tran pw_early find v(pw) at=101m
meas tran sel_early find v(sel) at=101m
let offset_mv = 1e3*(pw_end - sel_end)
let drift_mv = 1e3*((pw_end - sel_end) - (pw_early - sel_early))

* one tick: TIMER's rise to TICK rising through VDD/2
let half = 0.5*v(vdd)[0]
set half = "$&half"
meas tran t_tick when v(tick)=$half rise=1
let tick_ms = 1e3*(t_tick - 1m)

echo "offset_mv = $&offset_mv"
echo "drift_mv = $&drift_mv"
echo "idle_pa = $&idle_pa"
echo "tick_ms = $&tick_ms"

* tap timer: TIMER_TAP's rise to TICK_TAP rising through VDD/2
meas tran t_tap when v(tick_tap)=$half rise=1
let tap_tick_ms = 1e3*(t_tap - 1m)

* below 0.2 ms (tt and fast, under 1 us there) the tap tick is read again with 20 ns steps
if tap_tick_ms < 0.2
  tran 1n 1.3m 0 20n
  meas tran t_tap_fine when v(tick_tap)=$half rise=1
  let tap_tick_ms = 1e3*(t_tap_fine - 1m)
end

echo "tap_tick_ms = $&tap_tick_ms"
.endc
.end
