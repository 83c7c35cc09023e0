# Error amplifier, first cut: failures met

The figures below come from benches/stability.sp, benches/psrr.sp and scratch runs of a wake
transient and operating points. The real bias cell was used, and the reference and its capacitor
were stand-ins (a 0.6 V source through 1 GOhm, and a 20 pF MIM).

## 1. Input pair out of headroom with pfet_01v8

A pfet_01v8 of W/L = 10/1 needs VSG of about 1.1 V at 4 uA, so with VREF at 0.6 V the tail node
would sit near 1.7 V. At slow (1.6 V) that is above VDD and leaves the tail no room at all. The pair
is now pfet_01v8_lvt (VSG 0.55 V at typical, 0.68 V at slow and 0.40 V at fast, at 4 uA). TAIL
sits at 1.33 V at slow, which leaves the tail mirror 0.27 V against a VDSAT of 0.16 V.

## 2. Cascode-node compensation alone rang near 20 MHz

With Cc = 4 pF from VOUT to FOLDN and nothing else, the loop gain had a peak near 20 MHz. The gain
margin was 5.4 dB (typical, 3 mA) and the UGF 1.04 MHz. The cascode device's 1/gm (about 14 kOhm)
sits in series with Cc, so above gm/Cc (about 5 MHz) the Cc path acts as a conductance. Then GATE
and VOUT, each seen as an integrator, form a lightly damped pair at sqrt(gm gm_pass / (C_gate C_L)).
The pass device's Cgd is too small to damp it.

The fix is a direct 0.3 pF MIM from GATE to VOUT, which adds the missing damping term. Cc was cut
to 2 pF so that the UGF is back at 1.6-1.75 MHz. The gain margin is now 15.4 dB or more at every
corner and the PM 79-82 degrees. GATE still carries mostly the pass device's Cgs (to VDD), and the
100 kHz rejection stays at 38 dB. Note that this is a small departure from a GATE that carries only
Cgs and Cgd.

## 3. Kick dummy too large

The first dummy (W=4, L=1, lvt, source and drain on ENBI) pulled VREF down by 0.25-0.33 mV at slow.
TAIL is held at VSS in power-down, so the input pair starts with no channel and turns on in weak
inversion. Its own charge on VREF is only +0.04 to +0.08 mV on 20 pF. W=1 leaves -0.10 to -0.31 mV
peak and -0.02 to -0.19 mV settled over the three corners. The remaining spread comes from the
corner and has not been trimmed further.

## 4. Open points

- Load regulation at fast, 70 C, 0 mA. GATE must sit at VDD - 0.19 V, where the unscaled load PMOS
  is at the edge of saturation, and VOUT is 7 mV above its 5 mA value. The budget is +/-3 mV. A
  longer load (higher ro) or a smaller pass device would help.
- Output noise, typical, 1 mA. The project's noise deck was run with an AC value on its input
  source added, and gave 218 uVrms from 100 Hz to 1 MHz (the stretch limit is 150 uVrms). The
  white floor is about 185 nV/sqrt(Hz) at VOUT, set by gm(in) = 51 uS and the folding sinks.
  Meeting the 80 uVrms share of the amplifier needs about three times the input gm, which does not
  fit in 40 uA together with the folding branches.
