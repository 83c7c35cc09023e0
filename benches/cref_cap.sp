* orrtrimwake cref_cap: capacitance of the reference hold capacitor
* ==============================================================================
* cref_cap.sp  VREF to VSS capacitance from an AC current
* ==============================================================================

* cell at the reference level, held by 1 GOhm
xdut     vref     0        cref
vbias    bias     0        dc 0.67
rbias    bias     vref     1g
iac      0        vref     dc 0 ac 1

.control
set noaskquit
save v(vref)
ac lin 1 10k 10k
let admittance = 1/v(vref)
let cap_pf = real(1e12*imag(admittance)/(2*pi*frequency))
echo "cap_pf = $&cap_pf"
.endc
.end
