* orrtrimwake psrr: supply rejection at 100 kHz, 1 mA
* ==============================================================================
* psrr.sp  supply rejection of the whole macro
* ==============================================================================
.include enabled_1ma.spice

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
