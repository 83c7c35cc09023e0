# macro layout: the assembled two-rail macro

layout/orrtrimwake.py places the seven drawn blocks of a rail from their own GDS (build/gds/) by
a placement table, draws the rail's wires by hand into the RF rail's frame (the left half), and
mirrors that drawing about the centre line for the synthesizer's rail. The guard ring, the
shared VDD strap and the pins are drawn once in the macro's frame. The blocks stay cells of
their own, placed twice by reference. It writes build/gds/orrtrimwake.gds and the LEF abstract
build/lef/orrtrimwake.lef; signoff/macro.toml judges both.

## 1. Floorplan of one rail

Rows from the bottom edge, where the logic pins are, to the top edge, where VDD, VSS and VOUT
are: the reference core (turned over, so its TRIM pins face the edge) beside the bias cell and
the enable buffer; the hold capacitor; the amplifier; the divider beside the pass device
(mirrored top to bottom, so its gate bar faces the amplifier and its VOUT band the edge). The
reference core is 205 um from the pass device. Three channels carry the wires: the outer
channel (VREF and FB, 3 um apart), the mid channel between the core and the bias cell (EN, and
ENBI down to the bias cell), and the inner channel along the centre (the 8 um VDD trunk on met4
over IB, ENI and ENBI on met2). Horizontal runs are met3 and vertical ones met2, with met4
where a run must pass over a met3 strap (VOUT from the amplifier and the divider, FB out of the
divider).

## 2. Design failures met in the first cut, and their fixes

The first drawing failed DRC in four places; LVS matched once the schematic was found.

- Via arrays drew a 0.5 um metal pad a via at a 0.6 um pitch, with no metal between the pads:
  524 met3 spacing errors in Magic (96 in KLayout) and met4 ones. Fix: via_array draws its whole
  box on every metal that it joins.
- The two rails' guard rings, drawn in each rail's frame, overlapped on the shared centre strip,
  where their corner contacts came too close (licon.2 and mcon.2). Fix: one ring round the macro
  and one centre strip, drawn once in the macro's frame.
- The via1 on the pass device's VSS wire, set 0.35 um off the pin, came 0.075 um from the tap's
  met1 strip (met1.2). Fix: the via sits on the pin.
- The amplifier's VSS riser had a via2 pad at 281.22 um and the track's pad at 282.0 um, a
  0.28 um notch of met3 (met3.2). Fix: VSS, the lowest track, rises on the pin's own met3.
- LVS first stopped at "no .subckt vref": the top level includes the one-rail netlist, but the
  blocks' schematics live in cells/. Fix: top/orrtrimwake_cells.spice includes them for LVS, so
  the benches still take the blocks from the sign-off's netlist.

## 3. Planted faults

Two slips of the assembly, each a patch of layout/orrtrimwake.py, are in signoff/macro.toml and
fail its LVS:

- trim_pins_reversed: the boundary pins numbered left to right as if the reference core were
  not turned over. netgen reports the four trim nets of each core wired differently.
- passfet_vss_missing: the VSS riser of the pass device's clamp tap left out. Every block also
  reaches the substrate through its own p+ taps, so the clamp's source still joins VSS through
  the substrate; signoff's LVS refuses a device that reaches the rest of its net only through the
  well or substrate, so the missing strap is caught (checked once by hand before the patch was
  written: LVS failed at the clamps of both rails).

## 4. Wire loads

With the macro drawn, benches/wire_loads.spice is written by layout/wire_loads.py from the
assembled extraction less the blocks' own extractions (RF and synthesizer's rails alike, by the
mirror): VREF 18.4 fF, FB 9.2 fF, GATE 11.0 fF, ENI 53.7 fF, ENBI 58.3 fF, and IB 34.5 fF, a net
that the estimates had left out. The estimates were 20, 10, 20, 15 and 15 fF: the enables and IB
run the height of the rail. ENI, ENBI and IB run under the 8 um VDD trunk for most of their length.

The first CI run with these loads (on ac2abae) failed: the plain decks bias_start, ref_start,
gmin_check, iq, iq_syn and enable_split still hung the old five-net subcircuit wire_loads, which
the command benches no longer used. Fix: the decks and their includes (enabled_1ma.spice,
macro_code8.spice) hang wire_loads_rf or wire_loads_syn with IB, as the command benches do.

The second CI run (on 8ff059d) failed on fault trim_pins_reversed: its patch was written before
a clean-up of layout/orrtrimwake.py changed the lines around it, and no longer applied. Fix: both
macro fault patches written again against the script as committed; every later edit of the
script is followed by `signoff run signoff/macro.toml --only faults`.
