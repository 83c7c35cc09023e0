* orrtrimwake psrr: supply rejection at 100 kHz, 1 mA
* ==============================================================================
* psrr.sp  supply rejection of the whole macro
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice

* supply with the ripple, EN and TRIM from quiet sources
vsup   VDD    0      dc {vdd} ac 1
vgnd   VSS    0      0
ven    enpin  0      {vdd}
ren    enpin  EN     1k
vhigh  trimh  0      {vdd}
vlow   triml  0      0
rtrim0 triml  TRIM0  10k
rtrim1 triml  TRIM1  10k
rtrim2 triml  TRIM2  10k
rtrim3 trimh  TRIM3  10k                 $ code 8

xdut   VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VOUT orrtrimwake

* load: 100 pF and 1 mA
xcl    VOUT   VSS    load_cap
iload  VOUT   VSS    dc 1m

.control
set noaskquit
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
ac lin 1 100k 100k
let psrr_db = -db(v(vout))
echo "psrr_db = $&psrr_db"
.endc
.end
