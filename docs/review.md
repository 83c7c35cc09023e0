# orrtrimwake design review table

## 1. Findings of the plan review

Each finding of the plan review is listed with the run or test that covers it now. "Not built
yet" names the part that will cover it. Bench names are those of signoff/orrtrimwake.toml, and
"sign-off run" means `signoff run signoff/orrtrimwake.toml` as CI calls it. The figures
quoted come from the sign-off run on commit 5844907 (schematic), except where a note is named.

| # | failing case | severity | fix in the design | covered by |
|---|---|---|---|---|
| R1 | one native at W = 0.42 um gives sigma(VOUT) of 45-75 mV, beyond the trim range | high | M1 is a chain of 72 repeated nfet_03v3_nvt (w=2 l=0.9), gates at VREF; M2/M3 sized so the stack sits at its zero-TC level (0.670 V) | bench trim at tt, slow and fast with 20 mismatch samples (rows trim_residual_mc, untrimmed_error): sigma 5.8-5.9 mV at VOUT, every sample trimmed within 6.8 mV; notes/first-measurement.md |
| R2 | tap k = code made code 0 the highest output | high | the tree selects tap k = 15 - code | bench trim prints vout_c0..vout_c15 and monotonic at every corner and sample (60 of 60 monotonic); tests/test_trim.py |
| R3 | off tree switches leak into a picoampere ladder and break monotonicity at fast | high | l=4 tree switches, PMOS switch wells on VMID; the ladder carries 46x the tree's current into the selected tap at ff, 70 C (plan: 100x, listed as ladder_leakage_ratio) | bench trim at fast (monotonic at every sample); bench regulation at fast; benches/vref_dc.sp at ff, 70 C, 1.95 V (monotonic) |
| R4 | GATE can't rise close enough to VDD at no load, fast | high | un-cascoded PMOS load in the amplifier; pass device L = 0.18 um | bench regulation at fast, 0 mA (err_0ma_mv within 10 mV); bench stability prints pm_0ma_deg (24.6-28.9 deg, no oscillation) |
| R5 | the amplifier input's gate charge kicks VREF on enable | high | input n-well on VDD; W=0.6 dummy on VREF switched by ENBI; fast sink bias and a delayed tail so the input never enters triode; wake final value from an operating point with EN high | bench wake (vref_kick_mv -0.35 to +0.17 mV, rows function_tt, function, wake_settle); notes/ea-third-cut.md |
| R6 | the slew budget left out the pass gate's travel and Cc's swing | high | Cc to the cascode node; 8 uA tail pulls GATE down at wake | bench wake at slow (row wake_settle, 1.63 us) |
| R7 | PSRR under 24 dB with Cc from VOUT to GATE | high | Cc into the folded cascode node; 0.3 pF from GATE to VOUT for damping; feed-forward MIM across the divider's upper resistor (notes/ea-first-cut.md, notes/ea-third-cut.md) | bench psrr (row psrr_100k, 34.0 dB worst); bench stability (row phase_margin, 73.7 deg worst) |
| R8 | ready rose while the reference was still settling | high | not built yet | the logic block trimreg and its bench (rows logic_bench, logic_reset) |
| R9 | a deep n-well on VDD lifted M2's p-well above its source on a supply step | high | deep n-well and its ring on VREF; estimated p-well junction capacitance; a 0.4 pF MIM from PW to VMID | benches/supply_step.sp at tt, slow and fast, codes 15 and 0 (least VMID - PW +7.0 mV at fast, code 0), run outside CI; notes/crossings.md |

## 2. Cases of the second plan review

The second review worked three cases through the plan by reading. Each is listed with what a
run showed and where the design or the open list now holds it.

| # | failing case | severity | fix or reason for none | covered by |
|---|---|---|---|---|
| 1 | a trim search that steps codes with alterparam and reset draws a new die at each code, so the mismatch trim row passes on dies that can't be trimmed | high | ngspice-45 kept the draw across reset in a one-device run (notes/trim-search-one-draw.md). The benches step the TRIM sources with alter, read code 8 again after code 15 and fail on a change of more than 10 uV; a second run of a bench uses the same netlist and rereads the trimmed code | benches trim, regulation and wake (benches/ldo.py) |
| 2 | after power-on, ready rises while VREF is still charging, since five time constants of the stack are far shorter than the charge from 0 V through the chain | high | not built yet: REF_SETTLE_CYCLES is to come from the longest simulated settling at slow, power-on from VREF = 0 and full-scale trim steps both ways, p-well charging included | signoff/pending, row logic; the trimreg bench |
| 3 | ready can be high while en = 0, after reset or after a disable | high | not built yet: ready is 0 whenever en = 0 and drops on the same clock edge as en | signoff/pending, row logic; the trimreg bench is to check the idle state after reset and the disable sequence |
