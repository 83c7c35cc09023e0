# Loop benches at the trimmed code, and the bias start-up load

## 1. Benches of the trimmed part

The stability, psrr, noise and supply_step benches ran at code 8. Untrimmed, VOUT sits about
55 mV low at slow and 61 mV high at fast, so the pass device and the amplifier's output saw
another operating point than a trimmed part. Each of the four is now a command bench
(benches/NAME.py). It runs its own trim search on its own netlist text (16 codes stepped with
alter at 27 C, 1.8 V, 1 mA, code 8 read again at the end), picks the code with model/trim.py,
and then runs its analysis at the corner's temperature and supply on the same text. The bench
reads the trimmed code again in the second run and fails if it moved by more than 10 uV.
benches/ldo.py takes a bench's own netlist for both runs.

The stability bench breaks the loop at FB with Tian's probe, whose sources are 0 at DC, so the
trim search runs on that netlist as it is. The margins are now computed in benches/measure.py
from the two probe runs that ngspice writes out. The noise bench puts `.options sparse` in its
netlist, so the trim search runs on the same solver as the `.noise` analysis.

The codes picked are 7 (tt), 14 (slow) and 2 (fast). With the landed divider the stability
figures moved little, as listed below.

| figure | tt, code 8 | tt, code 7 | slow, code 8 | slow, code 14 | fast, code 8 | fast, code 2 |
|---|---|---|---|---|---|---|
| pm_deg | 79.92 | 79.91 | 84.19 | 84.25 | 73.73 | 73.63 |
| pm_0ma_deg | 26.51 | 26.40 | 28.92 | 29.79 | 24.61 | 24.08 |

At tt the supply rejection was 36.91 dB at code 8 and 36.98 dB at code 7 (same netlist).

## 2. Bias start-up load

bias_start loaded IB with one pfet_01v8 4/2, where the amplifier hangs its whole bias mirror
on IB (about 0.6 pF of gate, the tail's start delay and its hold device). The bench now
instantiates every block of the top level, with a 0 V source in the IB wire as an ammeter, and
another in the VDD wire of enbuf and bias for their supply current. The start-up times are
listed below for the old load and the amplifier itself.

| corner | EN edge, old load | EN edge, ea | VDD ramp, old load | VDD ramp, ea | IB, ea |
|---|---|---|---|---|---|
| tt | 0.056 us | 0.058 us | 6.50 us | 6.06 us | 2.01 uA |
| slow | 0.090 us | 0.091 us | 7.48 us | 7.06 us | 1.57 uA |
| fast | 0.046 us | 0.048 us | 5.81 us | 5.39 us | 2.73 uA |

The VDD ramp runs from 0 to the corner's supply in 10 us, and its time counts from the start of
the ramp. The bias starts in every case (bias_start.started = 1).

## Solver with every block extracted

With every block drawn and extracted, the whole sign-off run on b33cf34 lost two of the 60
trim searches at slow (samples 1 and 19): at one code Sparse found no operating point after
gmin and source stepping, and ngspice's transient op then settled in the bias cell's
zero-current state (VOUT -0.98 V at 1 mA), which the bench refuses. The same decks converged
at every code with KLU, and at code 8 the two solvers agree within 20 uV. Nodesets on the bias
nodes and VOUT, finer gmin steps, more iterations and other pivot thresholds did not help.
Fix: the command benches run on KLU (`.options klu`), except the noise and model benches,
whose .noise needs Sparse. The sf crossing (section 6 of notes/crossings.md) was converged on
Sparse and has not been run on KLU.
