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

## Second field

trimreg grew a second field for the synthesizer's rail, selected by wdata[5]. Two problems
came up while the bench was extended to both fields.

The first version of the register held both fields in packed arrays and computed the next
state in one always_comb loop over the fields. Synthesis was the same (56 flip-flops, 279
cells in Yosys), but Icarus ran it five times slower than the one-field register, about
3 s of simulated time a second, and the bench would have taken over ten minutes. Each
field is now a generate block of scalar registers, which runs at about 13 s a second.

The model's ready timer was first a task forked with join_none and given the field as an
argument. Icarus 13.0 handed every pending fork the argument of the last call, so both timers
acted on the same field. Each field now has its own timer process in a generate loop, which
waits for its due time or for a write or reset that moves it, and the bench says why beside it.

The bench now runs 400 random operations (seed 20117) over both fields and about 2200 s of
simulated time, in under three minutes.

## Settling sequence

trimreg now raises ready from each reference's own timer (bias, drive, timer and tick of
refassist), and the bench checks every edge against a reference model, so the full run is
about 1.7 M cycles (51 s of simulated time) and takes about a minute.

The first run of the fault ready_kept_on_trim under the new bench did not finish within ten
minutes. With trim writes no longer restarting a sequence, the register's timer stays low, the
tick model never ticks, and the model's sequences all end by TICK_TIMEOUT, so every directed and
random sequence lasts 0.5 s a tick. The bench now stops at 200 failed checks and prints its
counts as at a normal end, and the fault run ends after 0.37 s of simulated time.

## Two timers

Each field now runs a core timer and a tap timer, and the bench checks both. Two problems came
up while the bench was extended.

The first timelines failed on edges where the register was right. The timeline task kept the
worked-out rise and count edges in arrays local to the automatic task, and the RF and SYN
timelines run at once in a fork. Icarus 13.0 gave both calls the same arrays, so the SYN
timeline checked against the RF field's edges. The arrays are now kept in the module, indexed
by field, and the bench says why beside them.

The first full run did not end. The restart test waited for the model to hold exactly one core
tick and no tap tick to go, but at the slow corner the core count of a driven write ends long
before the tap count, so that state never came and the wait ran on to the time limit. The wait
now asks for one tick left over both timers and then waits for the timer that holds it.

Sequences are longer with two timers (up to 13377 cycles after power-on at the slow corner, and
9.00 s after reset with no tick at all), so the random part was cut to 300 operations with fewer
missing ticks, and it prints its progress every 100 operations. The bench also runs a second
time with counts of 0, which the defaults cannot reach for the core timer.

## Plain floor and fitted counts

A plain write now ends no earlier than PLAIN_MIN_CYCLES (100) after its edge, and the counts
were fitted to the extracted timers (6/22 after power-on, 2/15 after a driven write, 3/0 after a
plain write). The tick model takes the extracted tick times, so the slow power-on sequence grows
to 27479 cycles and the default run to about 148 s of simulated time and five minutes.

The power-on counts at the fast ticks end near +144, later than the floor of a plain write made
early in the power-on sequence, so such a write cannot show which floor holds. The directed case
gives both RF timers the fast tap time, whose 6 and 22 ticks end on +88, and its sequence ends
on the plain floor at +100. The run with counts of 0 sets PLAIN_MIN_CYCLES to 0, so that it
still covers a plain write settling on its own edge.
