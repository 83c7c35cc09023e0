# Trim search and the mismatch draw

## Concern

A trim search that steps the code with `alterparam` needs `reset`, and a reset
re-evaluates the netlist's parameters, the kit's mismatch terms among them. If
each code saw a new draw, the picker would take the best of sixteen dies and the
mismatch trim row could pass on a die that can't be trimmed.

## What was run

A deck with one `nfet_01v8` (w=1 l=1) from the kit's `tt_mm` section, `.option
seed=7`, VGS = 0.5 V: `op`, then `alterparam` and `reset` twice, each followed by
`op`. ngspice-45 printed the same drain current, -4.13507e-08 A, all three times,
so on this ngspice the draw survives a reset. Two separate runs with the same
seed also gave the same currents; seed 8 gave another.

## What the benches do anyway

The benches don't rely on that. The TRIM pins are driven from voltage sources
through 10 kOhm and the code is stepped with `alter` on those sources, which
changes no parameter. Code 8 is read again after code 15, and the bench fails
if the two readings differ by more than 10 uV. A bench that needs a second run
(regulation, wake) uses the same netlist text, reads the trimmed code again in
that run and fails on the same tolerance.
