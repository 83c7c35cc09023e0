# refassist layout: the drawn settling assist and its place in the macro

## 1. Floorplan

layout/refassist.py draws the cell into build/gds/refassist.gds. The cell is 119.93 x 47.32 um
(5,675 um2), with its origin at the lower left corner, inside a p+ guard ring on VSS.

The devices stand in two rows along the bottom. The NMOS row holds, from the left, the cut with
its dummy on one diffusion (SEL | DRIVE | SEL | drive_low | PW | DRIVE | fout), the 4/8 mirror,
its BIAS switch, the follower's bias switch and natives, the phase inverters, the timer's switch
and eight natives, the reset device and the tick inverters. The PMOS row holds the 8/4 input pair
in its own n-well on ftail, directly over the cut, and then in the VDD well the bias pair, the
phase inverters, the 40:1 mirror and its four series outputs, and the tick inverters. The NMOS
row's terminals and gates drop to a met2 channel below it, and the PMOS row's rise to a channel
above it. Met3 risers join the two channels, and every pin leaves the bottom edge on met3. The
22 x 22 um tail MIM stands over the upper channel at the left, and the 45 x 45 um timing MIM
takes the right end. The bottom plates of both MIMs are on VSS and lie over the guard ring,
with via stacks down to it.

SEL and PW use no channel track. The cut's two SEL terminals and the input pair's gate are
joined on met1 over the cut, and PW is taken up from the cut's middle terminal and across on
met3. Both leave the cell at its lower left corner, 0.9 um apart, where no track runs. Only the
PW drop crosses the ends of the DRIVE and drive_low tracks, beside the cut that they switch.

The ports are listed in the table below.

| port | layer | place (x from the cell's left edge) |
|---|---|---|
| SEL | met3 | bottom edge, 2.56 um |
| PW | met3 | bottom edge, 3.46 um |
| BIAS | met3 | bottom edge, 33.47 um |
| DRIVE | met3 | bottom edge, 40.41 um |
| TIMER | met3 | bottom edge, 43.47 um |
| TICK | met3 | bottom edge, 63.38 um |
| VDD | met3 | bottom edge, 68.45 um |
| VSS | met1 | guard ring, left side |

## 2. Reference core

In layout/vref.py the tree's output no longer reaches PW. Its met2 line comes down to the band as
before and goes on as met4 to the bottom edge (pin SEL). PW (the hold capacitor's last met4
strip and M2's tap ring) runs on met4 to the bottom edge 0.9 um beside it (pin PW). The core
turned over in the macro then puts SEL and PW exactly under the assist's own pins.

## 3. Macro

The assist is placed over each reference core at (20.075, 94.0) um in the rail's frame, and
every row above it is raised by 52 um, so the macro is 313 x 404 um. SEL and PW run straight up
through the 4.4 um gap between the two cells. BIAS, DRIVE, TIMER and TICK run along that gap on
met3 to the mid channel and down on met2 to the bottom edge beside EN, where BIAS, DRIVE and
TIMER each get an antenna diode. VDD runs along the top of the gap to the trunk, and the
assist's guard ring is joined to the outer ring on met1. The LEF gives TICK and TICK_SYN as
OUTPUT pins.

The capacitance that the extractions give on SEL and PW is listed below (Magic, C only).

| net | refassist | vref | wire between them |
|---|---|---|---|
| SEL | 4.19 fF | 10.85 fF | 0.66 fF |
| PW | 1.71 fF | 96.13 fF | 0.67 fF |

The longer runs up the outer and inner channels add about 4 fF to VREF and 6 fF to each of ENI,
ENBI and IB (benches/wire_loads.spice).

## 4. Checks

DRC (Magic and KLayout) and LVS are clean for refassist, vref and the assembled macro, and the
macro's LEF is accepted. The planted fault assist_pw_open (the riser from the cut's middle
terminal left out) is caught by LVS, and the macro's two fault patches, written again against
the new line numbers, are still caught.

## Design failures

**Mirror inside the input pair's well.** The mirror was first placed 1.6 um past the cut's
diffusion, which put its left end under the input pair's n-well (the pair overhangs the cut by
about 7 um). Fix: the mirror starts 0.8 um past the pair's well.

**Guard ring over the pair's well.** The ring's left side was first set from the tail MIM's
plate alone, and the pair's well reached 0.2 um past it. Fix: the ring's left side is set by
the lower of the two, with 0.6 um to the well.

Both were found while drawing, before any check ran.

**Follower offset over 2 mV.** The row follower_offset fails on the circuit, not on the drawing.
At tt the schematic alone gives +1.89 mV with no mismatch, and the extracted cell +1.90 mV. Over
five fixed-seed samples the extracted cell gives -0.13 to +5.05 mV at tt, -0.54 to +4.38 mV at
slow and +0.92 to +5.51 mV at fast. The schematic's comment expects about 1 mV. One tick
is 6.1 ms at tt, 57 ms at slow and 1.08 ms at fast, where that comment gives 1.6 ms and 14 ms.
