# ref_settle, attempt 3: shorter tree switches, and the bound of the cell

As attempt 2, with the tree's switches at 0.42/0.5 um in place of 0.42/4 um to cut their turn-on
charge eightfold. Their off leakage moved PW by -21.5 mV and VREF by +3.9 mV at slow (-1.0 and
+0.2 mV with 0.42/4), far outside PW's 1% band. Not kept.

Bound: with ideal followers copying the selected tap onto PW and the core onto VREF, and the
hold capacitor removed, the reference still needs 0.69 s after power-on and 0.16 s after a
15 -> 0 step at slow, code 8 (core 37.7 pA, ladder 30-32 fA, PW resistance 2.4 TOhm). The taps
are the bound, and a stronger ladder cannot buy it, because its share of the core current grows
about 190 times from slow to fast. 10 ms at slow is out of reach in this cell.
