# Bias restart after a short EN low pulse

## Failure
A deck of EN low pulses of 2 to 50 ns (bench glitch, code 8, 1 mA, slow, every block extracted)
left the rail far from 1.2 V long after the pulse. VOUT was back within 1% of its level 0.8 us
after a 2 ns pulse and 2 us after a 50 ns one, but after 4 to 10 ns it stayed near 0.2 to 0.9 V
for more than 10 us, and after 5 ns it sat at 0.27 V for 12 us.

## Cause
The pulse turns on the bias cell's power-down switches (xoffn on NBIAS, xoffp on PBIAS) and its
start-up reset (xreset on KICK) together. xoffn pulled NBIAS from 0.69 V to 0.17 V within 4 ns,
which stops the core, while xreset lifted KICK only from 0 to 0.25 V through cstart's 0.15 pF.
When EN came back, KICK was below the threshold of xkick (L = 8 um), so no kick fired, and the core
climbed out of its near-zero state on its own loop gain over tens of microseconds. The amplifier,
starved of IB, could not hold the pass device's gate. Shorter pulses do not stop the core, and
longer ones charge KICK fully, so only a window of widths fails.

## Fix
A weak pull-up on KICK while enabled (xhold1 and xhold2, two pfet_01v8 of 0.42/20 um in series,
gates on ENBI). While the core runs, xsense sinks up to 0.8-1.4 uA and holds KICK near VSS against
the pull-up's 0.15-0.4 uA. When the core has stopped, xsense carries nothing and the pull-up lifts
KICK in about 1 us, so the kick fires whatever the width of the pulse. A single device of 0.42/10 um
was tried first and was too strong at fast: KICK sat high and IB rose from 2.75 to 3.33 uA. The kit
has no pfet_01v8 bin longer than 20 um at W = 0.42 um, hence two in series. In power-down ENBI is
high and both devices are off, so the power-down current is unchanged.

Results on the schematic of the bias cell (other blocks extracted), bench glitch: recovery after
the worst pulse 0.86 / 1.50 / 0.57 us at tt / slow / fast, against 5 us; bias_current's IB
2.023 / 1.578 / 2.745 uA, as before the change; bias_start started at slow and fast.

With both devices drawn (bias cell 52.9 x 23.7 um, signoff/bias.toml PASS), the sign-off run on
356e7a6 (every block extracted) gives 1.06 / 1.77 / 0.59 us at tt / slow / fast, the worst at slow
after the 3 ns pulse, and IB 2.02 / 1.58 / 2.75 uA.
