* orrtrimwake noise: integrated output noise, 100 Hz to 1 MHz, 1 mA (estimate from .noise)
* ==============================================================================
* noise.sp  output noise of the enabled regulator at 1 mA
* ==============================================================================
.include ../top/orrtrimwake.spice
.include fixture.spice
.options sparse

vdd   vdd   0 dc {vdd} ac 1
ven   en    0 dc {vdd}

* code 8 through 10 kOhm
vt3   t3_in 0 dc {vdd}
rt0   trim0 0 10k
rt1   trim1 0 10k
rt2   trim2 0 10k
rt3   t3_in trim3 10k

xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap
iload vout 0 dc 1m

.control
noise v(vout) vdd dec 20 100 1meg
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
.end
