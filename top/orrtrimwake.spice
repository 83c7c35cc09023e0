* ==============================================================================
* orrtrimwake.spice  two-rail LDO macro top level
* ==============================================================================
.include rail.spice

.subckt orrtrimwake VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VOUT
+ EN_SYN TRIM_SYN0 TRIM_SYN1 TRIM_SYN2 TRIM_SYN3 VOUT_SYN

* RF rail
xrf    VDD VSS EN     TRIM0     TRIM1     TRIM2     TRIM3     VOUT     rail

* synthesizer's rail
xsyn   VDD VSS EN_SYN TRIM_SYN0 TRIM_SYN1 TRIM_SYN2 TRIM_SYN3 VOUT_SYN rail

.ends orrtrimwake
