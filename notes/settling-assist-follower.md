# Settling assist with a follower, and ready from the reference's own timers

## 1. Design

The tap tree's output SEL is a pin of the reference core, and the block refassist beside it
joins SEL to PW through a cut switch (nfet_g5v0d10v5 0.42/1, with a 0.42/0.5 dummy on SEL).
While DRIVE is high the cut is open and a follower copies SEL onto PW through a second switch,
so PW's 3.6 pF comes from the supply and the tap only has to settle SEL, about 0.1 pF. The
follower is a pfet_01v8 8/4 pair in its own n-well on the tail, an nfet_01v8 4/8 mirror whose
sources open with BIAS, a 22x22 um MIM on the tail and two natives at VGS = 0 for its bias.

Two timers give ready. The core timer is sixteen natives at VGS = 0 (a replica of the core's
chain) whose current a 40:1 mirror puts on a 35x35 um MIM, with one unit of ladder leakage
beside the mirror; it follows VREF's settling. The tap timer is a 100/0.15 copy of a ladder
unit at VGS = 0 on a 12x12 um MIM; it follows the taps, which set the settling at slow.
trimreg counts the ticks of each and ends the sequence when both counts are reached.

| event | BIAS | DRIVE | core ticks | tap ticks |
|---|---|---|---|---|
| power-on | 32 cycles after reset release | 64 cycles after | 6 | 12 |
| write to codes 0-12 | on the write | first core tick | 2 | 9 |
| write to codes 13-15 | on the write | never | 3 | 0 |

## 2. Figures

Sign-off run on d4c36bd, every block extracted, bench ref_start. The datasheet's section 5 has
the settling time of every event.

| figure | tt | slow | fast |
|---|---|---|---|
| core tick / tap tick | 6.63 ms / 58.5 us | 65.2 ms / 38.0 ms | 0.637 ms / 0.33 us |
| power-on, longest of codes 0, 8 and 15 | 30.6 ms | 0.600 s | 4.74 ms |
| ready / settling, lowest to highest of power-on at code 8 and both writes | 1.14 to 1.71 | 1.23 to 1.52 | 1.21 to 1.76 |

Five fixed-seed mismatch samples at slow in the same run gave core ticks of 45 to 92 ms. Two
samples settled after power-on in 0.46 and 0.66 s; in three, PW was not back within 1% of VMID
3.5 s after power-on, and the ratio of ready to settling time spanned 0.22 to 2.12.

The counts were fitted on these extracted ticks. On the schematic cells the same counts gave
ratios up to 2.6 at slow, since the schematic settles faster.

## 3. What failed on the way

| failure | cause | fix |
|---|---|---|
| SEL and PW lifted 0.42 V when the assist started, PW 0.35 V above VMID | the cut opened while the follower's tail rose from 0 to 0.9 V; the pair's gate charge landed on the isolated SEL | BIAS first with the cut still closed (the charge goes to the hold, +12 mV), DRIVE later |
| VREF - PW -3 mV right after BIAS at power-on | the start kick 100 us after the ramp, VREF still at 27 mV | BIAS 32 cycles after reset release |
| PW -8 mV, then -5 mV when the follower stopped | the tail fell from 1.05 V to 0.5-0.7 V through the pair into the mirror and the drains | mirror sources opened by BIAS and a 1 pF MIM on the tail: -0.6 mV |
| PW at DC 11 mV low with a switch on the follower's input | a 0.42/4 NMOS from SEL to a node parked at VSS leaks 3 fA against 3.5 TOhm of tap | no input switch: the pair's gate stays on SEL, its well on the tail |
| the same input node left floating moved PW by 8 mV at DC | gmin (1e-17 S) on the floating node | as above |
| PW 45 mV above VMID on the 15 -> 0 step | the code changed with the cut open, so the tree's charge lifted SEL above VMID and the follower copied it | the code changes with BIAS while the cut is still closed, and DRIVE follows |
| PW held at 21 mV at code 15 | the mirror needs about 100 mV of drain voltage, so the follower cannot reach VSS | no DRIVE at codes 13 to 15 |
| PW 3.7 mV low at release at slow, then back in 1.5 s | M2's body junctions leak about 1 fA into PW, which lifts the tap by 3.75 mV at slow (1.6 mV at tt, 1.9 mV at fast) when the tree carries it; driven, the follower takes that current and SEL sits lower | none in this cell: with the pair's own +1.3 mV the release error is -2.5 mV at slow, inside the 4.1 mV band without mismatch |
| a 4% wider input device to cancel the pair's +2 mV | it added to the error above | the pair stays equal |
| ready too early on 15 -> 0 at slow and too late at fast with one timer | the chain's replica follows VREF (9.5 : 1 : 0.18 slow to fast) while the taps set the slow corner | the tap timer, counted apart |
| ready 2.2 times the settling at fast | the replica ran about 1.5 times slow there, and each tick costs three cycles of the 32.768 kHz clock | one unit of ladder leakage beside the mirror; larger MIM for fewer, longer ticks |
| the core timer with eight 0.42/0.9 natives spread 46 to 113 ms at slow over five samples | the natives' mismatch; with an ideal current the spread was 5% | sixteen natives, still 45 to 92 ms (section 4) |
| ready 0.88 of the settling time on the write to code 15 at fast | released at 2.2 ms, VREF's step there takes 1.8 to 2.5 ms, and three core ticks cost 24 cycles each | a floor of 100 cycles after writes to codes 13 to 15 |
| the macro benches' operating point lost at slow (wake, isolation), a transient op refused | the idle follower's tail, drains and mirror source float at the femtoampere level in both rails | wake takes a 1e16 Ohm shunt on every node (option rshunt) in its search and the runs after it; isolation, with its supply inductors, failed with shunts of 1e15 to 1e16 Ohm, with extra operating points on the way to the corner and with nodesets on the floating nodes, and takes gmin at 1e-15 S, the tool notes' bound |
| a diode keeper (pfet_g5v0d10v5) from VDD on the tail | at 0.42/2 the tt settling grew six times; at 0.42/20, drawn and extracted, it defined the idle tail, let the isolation deck converge at slow without help and settled one mismatch sample, but the supply ramp then reached PW through the tail and the pair's gate: body_reverse_bias -4.75 mV at slow, and ready came at 0.86 of the settling time at fast | not kept |
| the bench's probes of the core went flat in the sign-off run | a deck node named bias, which is also a cell's name, made the sign-off take the rail's instance for an extracted cell | pin nets named apart from the cells |

## 4. Open

Over mismatch the follower lets go of PW a few millivolts off in some samples: its own random
offset (within 1 mV on the extracted cell over five samples) adds to the 3.75 mV by which M2's
body leakage lifts the tap at slow when the tree carries it, and the idle follower's floating
tail and drains leave the operating point and the end of the run apart in two of five samples.
The core timer's natives spread its tick by up to 40%. Rows ready_not_early_mc and
ready_not_late_mc stay pending with their figures. Codes 13 and 14 get no DRIVE and settle
through the tree alone, seconds at slow.
