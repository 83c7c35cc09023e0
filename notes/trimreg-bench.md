# trimreg testbench, first cut

## False unknowns in the reset test

The first reset test of benches/trimreg_tb.sv checked the outputs with one
`$isunknown({en, trim, ready})`. Icarus 13.0 returned 1 for known values (en = 0, trim = 8,
ready = 0) at some checks, so the test counted unknown outputs that were not there. The bench
now tests each output on its own with `$isunknown`, and notes why beside the check.

## Clock and run time

trimreg runs on the 32.768 kHz always-on clock, so one full REF_SETTLE_CYCLES count
(1310720 cycles, 40.0 s) takes 1.3 M clock cycles, about 2 s of Icarus time here
(0.5-0.65 M cycles/s). The bench keeps the real count, and its random part (300 operations,
seed 20117) mixes short gaps with few full settles, so that the run stays near 70 s.
At a 1 MHz clock the same count would have been 40 M cycles a settle, too long for CI.
