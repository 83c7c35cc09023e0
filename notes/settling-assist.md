# Settling assist of the reference: first attempts

## Where the time goes

The reference has two slow nodes. VREF carries the 22 pF of Cref behind the chain's current,
and PW carries the 3.2 pF hold capacitor and M2's own body capacitance behind one tap of the
ladder. A scratch AC run on the schematic cell with Cref and the amplifier's input gate
(current source into the node, code 8) gave the figures below.

| figure | tt | slow | fast |
|---|---|---|---|
| VREF resistance, DC | 217 MOhm | 1.46 GOhm | 37 MOhm |
| VREF time constant with Cref | 4.7 ms | 35 ms | 0.7 ms |
| VREF time constant, Cref removed (core alone, 0.41 pF) | 0.09 ms, from the slow capacitance | 0.6 ms | |
| PW resistance, DC | 27 GOhm | 2.4 TOhm | 0.29 GOhm |
| PW time constant with the hold | 98 ms | 9.7 s | 0.9 ms |
| PW time constant, hold removed (0.46 pF, mostly M2's gate to body) | 12 ms | 1.1 s | |
| ladder current | 3.1 pA | 31 fA | 350 pA |

Two limits follow at slow. Charging PW alone to its tap (3.6 pF by 0.2 V) takes 18 ms even if
the whole stack current of about 40 pA went into it, so the charge must come from the supply
through an active path. That path needs a target, and the only target is the selected tap of
a ladder that carries 31 fA. With the tree's own capacitance on it the tap settles in about
0.1 s, and after a trim step or power-on the tree's channel charge moves it by hundreds of
millivolts first. A replica ladder cannot stand in, because the ladder's taps sit up to
38 mV from k/16 of VMID under mismatch (five fixed-seed samples at slow, code 8), against a
PW band of 4.2 mV.

## Attempts

Each attempt was a scratch copy of the cell (schematic) with a pin ASSIST, driven as a pulse
of 5 ms by the always-on logic after power-on and after a trim write. In every attempt the
core node (chain and M2's drain) was cut from VREF and the tree's output (SEL) from PW while
ASSIST was high. A 5-transistor follower (lvt input pair 8/2, thick mirror 2/2) copied the
core onto VREF, and a second one (regular input pair with wells on VDD, thick mirror) copied
SEL onto PW. Both drew about 0.3 uA only while ASSIST was high. The decks held the cell with
Cref and the amplifier's input gate, trim pins through 10 kOhm with 100 ns edges.

| attempt | result | kept |
|---|---|---|
| 1: ASSIST high from the start of the supply ramp | the tree's NMOS turn-on charge lifts the taps to 0.77 V, and the PW follower copies that onto PW: 0.72 V against VMID 0.51 V, M2 forward-biased by 0.47 V | no |
| 2: ASSIST from 100 us to 5 ms after the ramp | below | no |
| 3: as 2, tree switches 0.42/0.5 in place of 0.42/4 to cut the turn-on charge eightfold | the off leakage of the shorter switches moves PW by -21.5 mV and VREF by +3.9 mV at slow (-1.0 / +0.2 mV with 0.42/4) | no |

Attempt 2 settled as follows (ms, VREF / PW, schematic). The tt and fast steps ran before a
clamp on the PW follower's mirror was added against its off leakage; the other runs had it.

| event | tt | slow | fast |
|---|---|---|---|
| power-on, code 8 | 2.2 / > 30 | > 300 / > 300 | 0.17 / 5.0 |
| code 0 -> 15 | 0.62 / 5.0 | 4.0 / 5.0 | 5.0 / 5.0 |
| code 15 -> 0 | 0.18 / 0.36 | 41 / > 300 | 0.04 / 0.02 |

The trim steps settle at tt and fast, and the step toward code 15 at slow. PW's figure on that
step is the length of the pulse, because the follower cannot pull PW below about 40 mV and the
tree takes PW to VSS once it is released. Three faults kept attempt 2 out of the product:
- At power-on the taps are still 10 mV high at tt when the pulse ends, so PW leaves its band
  again, and at slow the tap has not settled at all.
- The PW follower's input pair has its wells on VDD, and their gate-to-well capacitance lifts
  PW during the supply ramp. VREF - PW fell to -90 mV (tt), -78 mV (slow) and -50 mV (fast),
  which breaks row body_reverse_bias.
- When the pulse ends, the PW follower's tail falls by 0.33 V and kicks PW by -4.2 mV through
  the feedback device's gate capacitance (tt, 15 -> 0, thin mirror). With the tail clamped to
  VSS when off, the tail fell by the whole 1.5 V and PW took 13.5 ms on that step against
  9.2 ms without the clamp.

## Where this leaves the design

No assist is in the product. The reference settles as before (datasheet section 5), and row
ref_settle (10 ms) stays open in signoff/pending with the figures of bench ref_start. The
tree's turn-on charge has to be cut first, so that the taps are right when a follower copies
them (design review R15). A boost of the ladder's own current that keeps its ratio, for
example every ladder gate moved by the same voltage below its drain while VMID is held by a
follower, is the remaining way to settle the taps at slow.

## Why the taps bound the settling at slow

Every assist above needs a target for PW, and the only target in the cell is the selected tap.
Each ladder PMOS drops VMID/16, about 28 mV, at 31 fA at slow, so it acts as a resistance of
about 0.9 TOhm, and tap 8 sees about 3.6 TOhm. With the few femtofarads of the tree on it, the
tap takes about 0.1 s to settle, before any channel charge of the tree is counted. The other
ways to get a target were sized on paper and dropped:

| way | why it fails |
|---|---|
| replica ladder of larger or resistive elements | the real ladder's taps sit up to 38 mV from k/16 under mismatch (five samples, slow, code 8), against a PW band of 4.5 mV |
| capacitive divider across the ladder, so the taps jump to k/16 with VMID | PW's own 0.46 pF on one tap must stay below 1% of the divider's source capacitance, so each of the 16 units needs about 92 pF (1.5 nF in all), and the 38 mV of ladder mismatch remains |
| the ladder's own current raised by a uniform factor, each gate moved from its own tap to the tap m below | the current rises by about 2.3 times a tap, so the 300 times needed at slow takes m = 7, which the lower seven elements cannot have without a voltage below VSS, and 16 more switches add their charge to the taps |

PW within 10 ms at slow needs taps on a string that carries the core's own current (about
40 pA at slow), for example M3's stack split into 16 diodes. That moves the trim curve, the
temperature drift and the model of the reference, so it is a new core, not an assist in this
one. Row ref_settle stays open with its figures.
