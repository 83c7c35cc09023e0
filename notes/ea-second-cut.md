# Error amplifier, second cut: failures met

The figures below come from the project's benches (stability, psrr, wake, regulation, iq, run one
corner at a time with `signoff sim`) and from a scratch deck of the amplifier with the real bias,
enbuf, passfet and fbdiv, VREF from a quiet 0.600 V source and 1 mA load. That deck gives the offset
as the sigma of VOUT over `.option seed=1..20` in tt_mm, ss_mm and ff_mm.

## 1. Offset of the first cut

The first cut gave 11.3 mV sigma at VOUT (tt_mm, 20 seeds), 5.6 mV at FB. The kit's mismatch
coefficient for pfet_01v8_lvt is 10.9 mV um, nearly twice that of pfet_01v8, so the 10 um^2 input
pair alone gave 4.9 mV at FB. The folding sinks (W=8 L=2) ran at twice the input's gm and the load
mirror (W=16 L=1) at about the same gm, and each added about 2.3 mV at FB.

The input pair is now W=64 L=2 (128 um^2, 1.4 mV at FB). The sinks are W=8 L=8 in strong inversion,
so their gm is no more than the input's, and the load mirror is W=32 L=4. The same deck gives
3.4 mV sigma at VOUT at tt_mm, which includes about 1 mV from the divider's own resistor mismatch.
The cascode bias leg went to L=12 so that the sinks, whose VDSAT is now 0.21-0.24 V, stay saturated.
The L=4 load also raised the DC gain. Load regulation from 0 to 5 mA is now below 1.5 mV at every
corner.

## 2. Loop margins lost to the larger input

The input's gate capacitance (about 0.3-0.4 pF at FB in weak inversion) together with the
divider's 50 kOhm Thevenin resistance puts a pole near 10 MHz. Cc went from 2 to 2.8 pF, so the UGF
is 1.62 MHz at typical. The stability bench now gives a phase margin of 71-81 degrees at tt (it was
78-91), and 63 degrees at fast and 0.1 mA. The gain margin at 0.1 mA fell from 15 to 8.7-10.8 dB,
and the 0 mA phase margin from 27 to 19-26 degrees, so there is no oscillation but the margin is
smaller. Scratch runs showed that:

- a larger Cd (0.5 pF) does not help;
- a load mirror back at W=16 L=1 gains 6 degrees of phase margin and 2 dB of gain margin, but
  costs offset and DC gain;
- a 0.4 pF capacitor across the divider's upper resistor (VOUT to FB, on the divider side) restores
  the phase margin (82-92 degrees), but the gain margin at 0.1 mA stays near 10.7 dB. That
  capacitor belongs in fbdiv and has not been added.

Open: the gain margin at light load. The supply rejection at 100 kHz also fell, to 31-35 dB (it was
about 38 dB). It is still above the 27 dB design target at slow.

## 3. Enable kick on VREF with the larger input

The dummy was scaled with the input's area (W=6 L=2, one tenth of the input). The wake bench gives
these VREF kicks (first cut in brackets): +2.63 mV peak and -1.41 mV settled at tt, -0.72 mV at slow,
and +13.5 mV peak and -2.57 mV settled at fast (-0.33 mV). The target is 0.5 mV, so this row is
missed. The fast waveform shows two parts. When ENBI falls, the dummy's channel collapses and VREF
steps down by 3.5 mV, so the dummy is now too large. As VOUT slews up (0 to 0.87 V in 50 ns), TAIL
follows FB upward and couples through the input's gate capacitance, which is 13 times that of the
first cut. That gives the +13.5 mV peak 0.14 us after the edge, and it decays within 0.2 us.
Resizing the dummy alone cannot cancel this peak, because it happens at a different time and comes
from TAIL, not ENBI. Open. Cures still to try are a slower tail start, or a dummy whose source is
driven against TAIL.
