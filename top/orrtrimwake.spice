* ==============================================================================
* orrtrimwake.spice  LDO macro top level
* ==============================================================================
.subckt orrtrimwake VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VOUT

* always on
xvref  VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF vref
xcref  VREF VSS cref

* switched by EN
xenbuf VDD VSS EN ENI ENBI enbuf
xbias  VDD VSS ENI ENBI IB bias
xea    VDD VSS ENI ENBI IB FB VREF GATE VOUT ea
xpass  VDD VSS ENI ENBI GATE VOUT passfet
xfb    VOUT FB VSS fbdiv

* estimated wire loads between the blocks, until the macro is drawn
cw_vref VREF VSS 20f   $ estimated wire load: 60 um of met1 from the reference to the amplifier
cw_fb   FB   VSS 10f   $ estimated wire load: 30 um of met1 from the divider tap
cw_gate GATE VSS 20f   $ estimated wire load: 50 um of met2 from the amplifier to the pass device
cw_eni  ENI  VSS 15f   $ estimated wire load: 50 um of met1 to the three enabled blocks
cw_enbi ENBI VSS 15f   $ estimated wire load: 50 um of met1 to the three enabled blocks

.ends orrtrimwake
