* ==============================================================================
* iq_macro.spice  both rails on one supply, enabled one after the other
* ==============================================================================
* The deck that includes this sets first_rf: 1 enables the RF rail at 50 us and the
* synthesizer's rail at 130 us, 0 the other way round. Both rails are down before 50 us.
.include macro_code8.spice

* solver
* KLU, and pivots on the largest entry of each column. With Sparse's defaults the operating
* point at slow failed every stepping and its transient op left both references unstarted.
.options klu
.option  pivrel=1

* supplies: the macro alone on vdd, the drivers on their own
vdd     vdd      0 dc {vdd}
vdrv    vdrv     0 dc {vdd}
.param  rf_at  = {first_rf ? 50u : 130u}
.param  syn_at = {first_rf ? 130u : 50u}
ven     en_in     0 dc 0 pwl(0 0 {rf_at} 0 {rf_at + 1n} {vdd})
ven_syn en_syn_in 0 dc 0 pwl(0 0 {syn_at} 0 {syn_at + 1n} {vdd})
xen     vdrv 0 en_in     en     en_driver
xen_syn vdrv 0 en_syn_in en_syn en_driver

* loads
xcl     vout     0 load_cap
xcl_syn vout_syn 0 load_cap
