* orrtrimwake noise: integrated output noise, 100 Hz to 1 MHz, 1 mA (estimate from .noise)
* ==============================================================================
* noise.sp  output noise of the enabled regulator at 1 mA
* ==============================================================================
.include enabled_1ma.spice
.options sparse

.control
noise v(vout) vdd dec 20 100 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
