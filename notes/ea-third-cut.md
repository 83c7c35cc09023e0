# Error amplifier, third cut: failures met

The figures below come from the project's benches (wake, stability, psrr, iq, regulation, run one
corner at a time with `signoff sim`) and from scratch decks. The reference cell is still the
0.600 V cut, so the whole-circuit benches ran with the 1:1 divider (four w=1 l=75 units a side)
and the feed-forward capacitor described in section 3. The scratch decks use the amplifier with the
real bias, enbuf, passfet and the 13:17 divider, with VREF from a 0.68 V (or 0.72 V) source
through 1 GOhm and a 1 mA load.

## 1. Enable kick on VREF

The second cut kicked VREF by +13.5 mV peak and -2.6 mV settled at fast. A wake transient with
the internal nodes saved showed the cause of the peak. The bias cell's start-up overshoot drives
the tail above 8 uA within 50 ns, while BN, fed with 2 uA, needs about 0.3 us to charge the 1.2 pF
of the folding sinks' gates. Both fold nodes rose to 1.5 V, the input pair went into triode with a
strongly inverted channel, and that channel's charge lifted VREF until the sinks caught up.

The fixes are these:

- The BN leg now carries 8 uA (xpn 8x the unit, xnb the size of one sink, 1:1). The fast peak
  fell to the dummy's own step.
- The tail's gate is fed from IB through about 100 kOhm and 0.5 pF (xrt, xct), so the tail
  follows the bias overshoot about 80 ns later than BN and the fold nodes stay below TAIL.
- The input pair is W=32 L=2 (was 64), which halves the overlap and channel charge that stays on
  VREF after the wake.
- The dummy (source and drain on ENBI) is W=0.6 L=2. Its step comes at the EN edge, while the
  input's charge arrives only as FB nears VREF, about 0.4 us later. W=1 cancels the settled part
  (+0.03 mV at fast) but leaves a -0.59 mV step first. W=0.6 splits the two, at -0.39 mV peak and
  +0.23 mV settled at fast. A dummy driven from the tail's gate (IBT) was tried and gave the same
  peak, because the input's charge is tied to FB, not to the tail.

The wake bench now gives -0.22 / +0.15 mV (tt), +0.15 / +0.15 mV (slow) and -0.39 / +0.23 mV (fast),
kick and settled shift. The dummy was sized with VREF at 0.6 V. At 0.68 V its channel charge is
about 10% smaller, so the size has to be checked again with the new reference.

## 2. Headroom with VREF at 0.72 V

At slow (ss, 0 C, 1.6 V) and VREF = 0.72 V, the W=32 pair puts TAIL at 1.43 V. With the old tail
(W=16, VDSAT 0.15 V) that left 26 mV of margin. The PMOS mirror now runs at half the current
density (xpb W=8, tail W=32, both L=2), so the tail's VDSAT is 0.11 V against 0.17 V of VSD. The
sinks have 0.28 V against a VDSAT of 0.20 V.

## 3. Gain margin at light load

With the W=32 input and the 1:1 divider, the gain margin at 0.1 mA was 10.05 dB (tt), 10.4 dB
(slow) and 9.7 dB (fast). A MIM capacitor across the divider's upper resistor (VOUT to FB) puts a
zero at R1 Cff, which cancels the pole of the input's gate capacitance on the divider's Thevenin
resistance. A 10x10 um capacitor (~0.2 pF) gives 11.3 dB at fast, and a 14x14 um one gives only
10.7 dB because it raises the loop gain above the UGF as well. The 13:17 divider (R1 86 kOhm)
takes 11x11 um, for the same R1 Cff.

With the 1:1 divider and the 10x10 um capacitor, the stability bench gives a gain margin of
11.3-11.5 dB and a phase margin of 75.6-85.1 degrees over 0.1-5 mA, and 26.5-31.6 degrees at 0 mA.
The UGF at 1 mA, tt, is 1.47 MHz. The 13:17 divider raises the feedback factor from 0.5 to 0.567,
so the same bench with that divider (VOUT then sits near 1.06 V on the 0.6 V reference) gives
1.68 MHz at tt, a gain margin of 10.2-10.4 dB, a phase margin of 72.7-83.7 degrees, and 22-26
degrees at 0 mA. The gain margin at light load has little room left with the 0.68 V divider.

## 4. Divider for the 0.68 V reference

The divider has 30 equal res_high_po units (w=1 l=20, about 6.6 kOhm each), 13 in R1 and 17 in
R2, so FB/VOUT = 0.5667. It has about 200 kOhm in all, and the same total area (600 um^2) as the
1:1 divider, so the ratio mismatch is unchanged. The offset deck gives 3.20 mV sigma at VOUT
(tt_mm, seeds 1-20, VREF 0.68 V), which includes the divider's own mismatch.

## 5. Open points

- The kick was not run with a 0.68 V reference, because that cell is not yet in the tree.
- The fast peak (-0.39 mV) is the closest of the kick figures to the 0.5 mV budget.
