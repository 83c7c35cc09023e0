# passfet layout: the drawn pass device

## 1. Floorplan

layout/passfet.py draws the cell into build/gds/passfet.gds. Its area is 626.4 um2 (signoff's
figure), with its origin at the lower left corner.

The pass device (pfet_01v8, W=660 L=0.19) is one diffusion strip crossed by 66 gates, so each
finger is 10 um wide. The 63 terminals alternate between VDD and VOUT, with VDD at both ends
(34 on VDD, 33 on VOUT), as the schematic's as and ad assume. Every terminal has a column of
27 licons and mcons under a 0.23 um met1 strip. Two met2 bands lie across the whole device,
VOUT over the lower half of the fingers and VDD over the upper half, and each terminal reaches
its own band through 8 via1. A poly bar joins the gates along the top, contacted over its whole
length under a met1 bar (GATE). N-taps on VDD close the device on the left, right and bottom,
because LU.3 wants every p-diffusion within 15 um of an n-tap.

The clamp xpu stands above the gate bar in the same n-well. Its drain strip drops onto the gate
bar, and its source reaches the VDD band over a met2 jumper. The clamp xpd stands below the
n-well with its own substrate tap (VSS). Its drain rises to the VOUT band on met2.

The ports are listed in the table below.

| port | layer | place |
|---|---|---|
| VDD | met2 | upper band, 4.40 x 35.31 um |
| VOUT | met2 | lower band, 4.40 x 35.31 um |
| GATE | met1 | gate bar along the top of the fingers |
| ENI | met1 | xpu's gate pad |
| ENBI | met1 | xpd's gate pad |
| VSS | met1 | xpd's substrate tap |

## 2. Current density and IR drop at 5 mA

The kit's current-density limits are those of its technology LEF
($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef, DC average at
Tj = 90 C): 2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.36 mA an mcon and 0.29 mA
a via1. The resistances are Magic's (sky130A.tech) and agree with the LEF's nominal values:
0.125 Ohm/sq on met1 and met2, 9.3 Ohm an mcon, 4.5 Ohm a via1, and 585 Ohm a licon on p+
diffusion.

Each terminal carries at most 5 mA / 33 = 0.152 mA. The densities at 5 mA are listed below.

| path | width or count | current | density | limit |
|---|---|---|---|---|
| met2 band, at its end | 4.40 um | 5 mA | 1.14 mA/um | 2.8 mA/um (5 mA needs 1.79 um) |
| met1 strip of a terminal | 0.23 um | 0.152 mA | 0.66 mA/um | 2.8 mA/um |
| via1 of a terminal | 8 | 0.020 mA a via | | 0.29 mA |
| mcon of a terminal | 27 | 0.006 mA a via | | 0.36 mA |

Extraction is C only, so the IR drop was worked by hand. Current enters each band evenly along
its length, so a band taken at one end drops I R / 2, and one taken at its middle drops I R / 8.
The drops at 5 mA on one side of the device (VDD or VOUT) are listed below.

| path | resistance | drop |
|---|---|---|
| licons, 27 a terminal, 33 terminals | 585 / 27 / 33 = 0.66 Ohm | 3.3 mV |
| mcons, 27 a terminal | 0.011 Ohm | 0.06 mV |
| met1 strip, 5 um to the band, half the terminal's current | 2.7 Ohm, 0.08 mA | 0.11 mV |
| via1, 8 a terminal | 0.56 Ohm, 0.152 mA | 0.09 mV |
| met2 band, 35.31 / 4.40 squares | 1.00 Ohm end to end | 2.51 mV at one end, 0.63 mV at the middle |
| one side, band taken at one end | about 1.2 Ohm | 6.1 mV |

The metal alone drops 2.8 mV a side, and both sides together 12.1 mV with the licons. That is
3% of the 0.4 V between the lowest supply and VOUT.

## 3. Extraction and rows

LVS merges the 66 fingers into one device of W=660 and matches the two clamps. The wiring adds
222.6 fF. The bench benches/passfet_dropout.sp runs three copies of the cell. The row
full_load_drive (at least 450 mV) is the gate voltage at which the device carries 5 mA with
VOUT held 0.4 V under VDD. The other figures are printed for the record. They are listed below
for the extracted cell.

| figure | tt | slow | fast |
|---|---|---|---|
| gate for 5 mA at VSD 0.4 V (row) | 742.2 mV | 458.7 mV | 1007.0 mV |
| VSG for 5 mA at VSD 0.4 V | 1057.8 mV | 1141.3 mV | 943.0 mV |
| dropout at 5 mA, GATE at VSS | 31.1 mV | 41.0 mV | 27.0 mV |
| power-down leakage from VDD | 0.070 nA | 0.0060 nA | 5.42 nA |

The power-down leakage is 0.070 nA at tt, well under the 15 nA allowed.

## Design failures

**P-diffusion too far from an n-tap.** The first drawing had n-taps only at the two ends of
the 32 um finger row, and Magic reported LU.3 at five places in the middle (16.4 um from a
tap). Fix: an n-tap strip runs along the bottom of the device, tied to both end taps.

**The IR drop is outside the row.** At W=620 (62 fingers, as first sized) the row passed at slow
by 1.1 mV on the C-only extraction (451.1 mV). A scratch deck put 1.2 Ohm in series with source
and drain at slow, as worked above, and the gate for 5 mA fell to 444.5 mV, under the row's
450 mV. Most of the drop is the licons, which fill every finger already. Fix: W=660 (66
fingers), which gives 458.7 mV on the extraction and 452.1 mV in the same scratch deck with
1.2 Ohm on each side. The wider device leaks 6% more in power-down and adds 6% of gate
capacitance.
