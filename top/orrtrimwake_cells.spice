* ==============================================================================
* orrtrimwake_cells.spice  the macro with its blocks' schematics, as LVS reads it
* ==============================================================================
* The benches take the blocks from the sign-off's netlist and include top/orrtrimwake.spice alone;
* the assembled macro's LVS and extraction (signoff/macro.toml) read the schematic from here.
.include ../cells/vref.spice
.include ../cells/refassist.spice
.include ../cells/cref.spice
.include ../cells/enbuf.spice
.include ../cells/bias.spice
.include ../cells/ea.spice
.include ../cells/passfet.spice
.include ../cells/fbdiv.spice
.include orrtrimwake.spice
