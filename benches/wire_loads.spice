* ==============================================================================
* wire_loads.spice  estimated wire loads inside one rail
* ==============================================================================
* Hung on a rail's inner nets by their flattened names, for example
*   xwires xdut.vref xdut.fb xdut.gate xdut.eni xdut.enbi 0 wire_loads
* so the top level itself holds blocks and wires only.
.subckt wire_loads VREF FB GATE ENI ENBI VSS
cw_vref VREF VSS 20f   $ 60 um of met1 from the reference to the amplifier
cw_fb   FB   VSS 10f   $ 30 um of met1 from the divider tap
cw_gate GATE VSS 20f   $ 50 um of met2 from the amplifier to the pass device
cw_eni  ENI  VSS 15f   $ 50 um of met1 to the three enabled blocks
cw_enbi ENBI VSS 15f   $ 50 um of met1 to the three enabled blocks
.ends wire_loads
