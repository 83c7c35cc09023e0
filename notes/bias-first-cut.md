# Bias first cut: failures met and their fixes

## Start-up kick overshoot
The first start-up device (xkick, W = 0.42 um, L = 2 um) pulled PBIAS down so hard that IB peaked
at 10-25 uA (slow to fast) for a few tens of nanoseconds after EN rose, which is 9 times the
amplifier's nominal bias. The cause is the kick current at VGS = VDD, several times the core
current. The fix is L = 8 um, which halves the peak (6-12 uA) and still leaves the zero-current
state within 0.1 us at every corner.

## Mirror headroom at 1.6 V
With the core PMOS mirror at W = 4 um, L = 4 um, the diode needed VSG = 1.18 V at 1 uA (tt, 27 C).
pfet_01v8 has a threshold near 1 V, so at 1.6 V, slow, 0 C this would have left xm2 about 0.3 V
of VDS. The mirror is now W = 8 um, L = 2 um (VSG about 1.05 V at tt), which gives xm2 about 0.4 V
at 1.6 V, slow, 0 C. The amplifier's own diode load (W = 4 um, L = 2 um) sits at VSG = 1.17 V
(tt) and 1.22 V (ss, 0 C) at 2 uA, so IB rests near 0.4 V at 1.6 V rather than at VDD - 0.9 V.
The output pair (xo1, xo2) is saturated from about 0.15 V, and IB changes by 0.1 uA between 0.4 V
and 1.6 V (slow, 0 C, dc sweep).

## Resistor corner in a plain run
A `.param sw_sky130_fd_pr__res_high_po_rs=...` line after the `.lib` call does not change the
sheet resistance of res_high_po, so a plain run at ss or ff stays at nominal resistance. The slow
and fast corners were run through sign-off's own corners and through a copy of the kit's ss and ff
sections that includes the high and low resistor and capacitor parameter files.

## Power-down leakage of the enable buffer
In power-down the bias cell leaks 0.9 pA (tt, 27 C, 1.8 V) and 14 pA (fast, 70 C, 1.95 V) by an
operating point with separate supplies. The enable buffer dominates the bias_start figure
ipd_bias_enbuf_na: 0.85 nA at tt, 3.4 nA at fs, 27 C, and 99 nA at fast, 70 C, 1.95 V, from its
minimum-length devices (L = 0.15 um) with 1.8-1.95 V across them. The architecture's budget of
10 nA for ea, bias and enbuf leakage holds at tt, the only corner of the power-down row. The
enable buffer is left unchanged here.

## Operating point with EN high
Sign-off takes the wake row's final value from a DC operating point with EN high. In DC the KICK
node is set only by leakage (xreset off towards VDD, xsense off towards VSS), and at every corner
that leakage holds KICK high enough that the zero-current state is not a solution. The operating
point lands in the running state at tt, slow, fast, slow at 70 C and fast at 0 C (some of these
need ngspice's gmin stepping, which completes), and IB does not move in its sixth digit when gmin
drops from 1e-15 to 1e-16.
