# macro straps: supply and output wiring of the assembled macro, worked by hand

The assembled macro (layout/orrtrimwake.py, build/gds/orrtrimwake.gds) is extracted with
capacitance only, so no bench sees the resistance of its straps. This note works their IR drop
and current density by hand from the drawing's own dimensions (the constants of
layout/orrtrimwake.py) and the kit's values. It covers the wiring drawn in the macro; the pass
device's own bands and contacts are in notes/passfet-layout.md (12.1 mV at 5 mA).

## 1. The kit's values

From the kit's technology LEF (sky130_fd_sc_hd__nom.tlef under $PDK_ROOT, DC average at
Tj = 90 C) and the same resistances as Magic's tech file:

| layer | sheet or via resistance | DC limit |
|---|---|---|
| met1, met2 | 0.125 Ohm/sq | 2.8 mA/um |
| met3, met4 | 0.047 Ohm/sq | 6.8 mA/um |
| via1 | 4.5 Ohm | 0.29 mA a via |
| via2, via3 | 3.41 Ohm | 0.48 mA a via |

## 2. The current in each strap

Each rail draws 5 mA of load current from VDD through its pass device into VOUT, so the VDD pin
carries 10 mA with both rails at full load and each VOUT pin 5 mA. The load current returns to
the chip's ground through the load, not through the macro: the macro's own VSS current is its
quiescent current, at most 63.7 uA a rail at no load (bench iq, tt, run on 356e7a6), of which
the divider takes 34 uA (1.2 V on 35 kOhm). The VSS pins are still sized for 10 mA, as the
straps are, so that a chip may return other current through them.

## 3. VDD

Path of one rail, from the pin to the far end of its pass device:

| piece | size | R | drop at 5 mA |
|---|---|---|---|
| shared met4 strap at the top edge, pin centre (x 156.5) to the trunk's centre (x 150.5) | 6 x 6 um, 1 sq | 0.047 Ohm | 0.24 mV |
| met4 trunk in the inner channel, y 346 down to the pass device's strap (y 301) | 45 x 8 um, 5.6 sq | 0.26 Ohm | 1.32 mV |
| 50 via3, trunk to the met3 strap | 3.41 Ohm / 50 | 0.068 Ohm | 0.34 mV |
| met3 strap, trunk to the device's right end (x 154.5 to 135.3) | 19.2 x 4.1 um, 4.7 sq | 0.22 Ohm | 1.10 mV |
| met3 strap along the device (34.9 um, current taken off evenly) | 8.5 sq, half counted at the far end | 0.40 Ohm | 1.00 mV |
| 215 via2, strap to the device's met2 band | 3.41 Ohm / 215 | 0.016 Ohm | 0.08 mV |
| total | | | 4.1 mV |

The shared strap carries 5 mA each way from the pin. The pass device therefore sees up to
4.1 mV less than the VDD pin at full load, besides the 12.1 mV inside the cell. At the 1.6 V
supply that takes 4.1 mV off the 400 mV across the device; its row full_load_drive (gate at
5 mA with 0.4 V across, at least 450 mV) was 459 mV at slow in the run on 356e7a6, so the
device still carries 5 mA with its gate a few mV lower. That margin is not simulated: the
benches hold VDD ideal at the macro's pins.

Current density: 0.63 mA/um in the trunk and 1.22 mA/um in the met3 strap against 6.8 mA/um;
0.10 mA a via3 against 0.48 mA; 0.023 mA a via2 against 0.48 mA.

## 4. VOUT

Each rail's VOUT leaves its pass device's met2 band through 215 via2 into a met3 strap over the
band, which widens into the pin strap (29.8 um wide) up to the top edge.

| piece | size | R | drop at 5 mA |
|---|---|---|---|
| 215 via2, band to strap | 3.41 Ohm / 215 | 0.016 Ohm | 0.08 mV |
| met3 pin strap, y 306 to the edge at 352 | 46 x 29.8 um, 1.54 sq | 0.073 Ohm | 0.36 mV |

The divider (its met4 line from the divider's VOUT) and the amplifier (a met4 riser at
x = 106 um) both join the VOUT strap over the band, so the loop regulates the band's strap, and
the pin sits 0.36 mV below it at 5 mA: 0.07 mV/mA of load regulation, not simulated. Current
density: 0.17 mA/um in the pin strap.

## 5. VSS

Every block ties to the guard ring, 2 um of met1 over a p+ tap, which runs round the macro and
down its centre between the rails. Each VSS pin is 4 um of met3 over a 4 x 4 um met1 pad on
the top ring, joined by 49 via1 and 49 via2: 10 mA is 0.20 mA a via1 (limit 0.29 mA), 0.20 mA a
via2, 2.5 mA/um in the met3 and in the met1 pad (limit 2.8 mA/um). The ring itself is sized for
the quiescent current only: 2 um of met1 carries 5.6 mA.

The amplifier's and bias cell's share of the quiescent current, at most 30 uA a rail (63.7 uA
less the divider's 34 uA), returns from the amplifier's VSS track through the outer ring, up
66 um and along the top ring 47 um to the VSS pin: 113 um of 2 um met1, 56.5 sq, 7.1 Ohm,
at most 0.21 mV. The reference core ties to the same outer ring lower down, where no other
current flows, so its ground sits at most 0.21 mV above the pin, and the divider's bottom end,
on the top ring 15 um from the pin, about 0.03 mV. VOUT is 1.8 times VREF above the divider's
bottom, so the shift at VOUT is at most 0.4 mV, constant for a given current; the trim at test
takes it out with the rest of the offset.
