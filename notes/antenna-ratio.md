# antenna ratio of the macro's input pins, worked by hand

Design review R23: EN and the TRIM pins lead from the macro's edge straight onto gates, with no
diffusion on the net, and sign-off runs no antenna rules. The assembled macro therefore puts the
kit's n+ diffusion diode (sky130_fd_pr__diode_pw2nd_05v5, diff with nsdm and the diode mark
81/23 in the p-substrate) beside every input pin: EN, TRIM0..TRIM3, EN_SYN and
TRIM_SYN0..TRIM_SYN3. Each is 0.8 x 0.8 um (0.64 um2, 3.2 um of edge), drawn 1.6 um from the
pin's met2 and joined to it by met1 and a via1, and each is in the schematic
(top/orrtrimwake.spice), so LVS of the assembled macro counts all ten (signoff/macro.toml).

## 1. The kit's rule

The kit's technology LEF (sky130_fd_sc_hd__nom.tlef under $PDK_ROOT) gives, for each metal
layer, the partial side-area ratio: the side area (perimeter times thickness) of that layer's
metal joined to a gate when the layer is etched, over the gate area, may not exceed
PWL((0, 400) (0.0125, 400) (0.0225, 2609) (22.5, 11600)) of the diode area joined to the net.
Thicknesses: met1 and met2 0.35 um, met3 and met4 0.8 um, met5 1.2 um.

With 0.64 um2 of diode the limit is 2609 + (0.64 - 0.0225) x (11600 - 2609) / (22.5 - 0.0225)
= 2856. Without it the limit is 400.

## 2. Gate area on each pin

| pin | gates | area |
|---|---|---|
| EN, EN_SYN | enbuf's first inverter, pfet 1 x 0.15 and nfet 0.5 x 0.15 | 0.225 um2 |
| TRIM0..TRIM3 and TRIM_SYN0..TRIM_SYN3 | the reference core's local inverter, two 0.42 x 1 devices | 0.84 um2 |

These are the ANTENNAGATEAREA figures of the LEF abstract, with ANTENNADIFFAREA 0.64.

## 3. The macro's own metal

EN: 49.5 um of 0.3 um met2 from the edge up the mid channel (side area 2 x 49.8 x 0.35 =
34.9 um2), then 32 um of met1 into enbuf's pad. The met1 is etched before any via1 joins it to
the diode, so it counts without the diode: 2 x 32.3 x 0.35 / 0.225 = 100, under 400. TRIM: about
20 um of met2 to the core's inverter (14 um2).

## 4. Chip-level routing allowed

The chip's wire to a pin is judged on the layer it is etched on, with the macro's metal of the
same layer and the diode already joined (the pin's met2 reaches the diode through via1, etched
before met2 is). At the 0.14 um least width a wire of length L has about 2 L of perimeter.

| pin | layer of the chip's wire | longest wire with the diode | without it |
|---|---|---|---|
| EN, EN_SYN | met2 | (2856 x 0.225 - 34.9) / 0.7 = 868 um | 79 um |
| EN, EN_SYN | met3 or met4 | 2856 x 0.225 / 1.6 = 401 um | 56 um |
| EN, EN_SYN | met5 | 2856 x 0.225 / 2.4 = 268 um | 38 um |
| TRIM bits | met2 | (2856 x 0.84 - 14) / 0.7 = 3407 um | 460 um |
| TRIM bits | met3 or met4 | 2856 x 0.84 / 1.6 = 1499 um | 210 um |
| TRIM bits | met5 | 2856 x 0.84 / 2.4 = 1000 um | 140 um |

For the stated case, 300 um of chip-level routing on met3 to each input pin: EN's ratio is
300 x 1.6 / 0.225 = 2133 against 2856, and a TRIM pin's 571 against 2856, so every pin passes;
without the diodes EN would be at 2133 against 400. Longer EN routes than the table's should
be broken by a jump to a higher layer near the macro, or given a larger diode at the chip.

## 5. What was not run

No antenna check ran on the drawing: signoff runs none, and the kit's Magic antenna script was
not run. The figures above are worked from the drawing's dimensions and the LEF's rule.
