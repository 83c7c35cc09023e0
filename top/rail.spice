* ==============================================================================
* rail.spice  one regulator: reference, loop and pass device
* ==============================================================================
.subckt rail VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 BIAS DRIVE TIMER TIMER_TAP VOUT TICK TICK_TAP

* always on
xvref   VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF SEL PW vref
xcref   VREF VSS cref
xassist VDD VSS BIAS DRIVE TIMER TIMER_TAP SEL PW TICK TICK_TAP refassist

* switched by EN
xenbuf  VDD VSS EN ENI ENBI enbuf
xbias   VDD VSS ENI ENBI IB bias
xea     VDD VSS ENI ENBI IB FB VREF GATE VOUT ea
xpass   VDD VSS ENI ENBI GATE VOUT passfet
xfb     VOUT FB VSS fbdiv

.ends rail
