* orrtrimwake fbdiv_ratio: divider ratio and bleed at 1.2 V
* ==============================================================================
* fbdiv_ratio.sp  FB/VOUT against 5/9, as the error it sets on VOUT
* ==============================================================================

* cell, VOUT held at 1.2 V
xdut     vout     fb       0        fbdiv
vout     vout     0        dc 1.2

.control
set noaskquit
save v(vout) v(fb) i(vout)
op

* The loop holds FB at VREF, so a ratio high by a fraction e sets VOUT low by 1.2 V * e.
let ratio = v(fb)/v(vout)
let ratio_error_ppm = 1e6*(ratio/(5/9) - 1)
let vout_error_mv = 1e3*1.2*((5/9)/ratio - 1)
let bleed_ua = -1e6*i(vout)
echo "ratio_error_ppm = $&ratio_error_ppm"
echo "vout_error_mv = $&vout_error_mv"
echo "bleed_ua = $&bleed_ua"
.endc
.end
