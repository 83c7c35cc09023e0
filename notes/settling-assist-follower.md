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

## 2. Figures of the schematic

Scratch copies of benches/ref_start.sp with refassist and the core as schematics, the other
blocks extracted, sign-off corner headers and start-up options, no mismatch. The sign-off
figures of the extracted cells are in the datasheet's power-on section.

| figure | tt | slow | fast |
|---|---|---|---|
| core tick (ms) | 6.52 | 64.8 | 0.609 |
| tap tick (ms) | 0.058 | 37.3 | 0.0003 |
| power-on, longest of codes 0, 8 and 15 (s) | 0.029 | 0.316 | 0.0046 |
| ready / settling, lowest to highest of power-on at code 8 and both steps | 1.32 to 1.79 | 1.33 to 1.52 | 0.87 to 1.31 |

Five fixed-seed mismatch samples at slow gave core ticks of 80 to 119 ms against 65 ms without
mismatch, and in two samples PW was not back within 1% of VMID 3.5 s after power-on.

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
| the core timer with eight 0.42/0.9 natives spread 46 to 113 ms at slow over five samples | the natives' mismatch; with an ideal current the spread was 5% | sixteen natives, still 80 to 119 ms |
| the bench's probes of the core went flat in the sign-off run | a deck node named bias, which is also a cell's name, made the sign-off take the rail's instance for an extracted cell | pin nets named apart from the cells |

## 4. Open

The follower's random offset (about +-2.6 mV over five samples) and the tap's 3.75 mV lift at
slow leave PW outside its band at release in some samples, and the core timer's mismatch moves
ready by up to 80%. Rows ready_not_early_mc and ready_not_late_mc stay pending with their
figures. Codes 13 and 14 get no DRIVE and settle through the tree alone, seconds at slow.
