==========================================
orrtrimwake, capless 1.2 V, 5 mA LDO macro
==========================================

1. Design
=========

orrtrimwake is a capless low-dropout regulator macro in SKY130 for the RF supply of a low-power
radio. It holds two independent rails, VOUT for the RF circuits and VOUT_SYN for the
synthesizer. Each delivers 1.2 V at 0 to 5 mA from a 1.6 to 1.95 V supply over 0 to 70 C, with
100 pF on its output. Each rail has its own picowatt reference, trim code and enable, and its
reference stays on while the rest of the rail is powered down, so the rail is back within 1% at
most 5 us after its enable rises. The rails share only VDD and VSS. An always-on register, trimreg, holds
the enable and the trim code and tells the system when the rail is usable.

The reference is a three-transistor threshold-difference cell. A chain of 72 native NMOS
(nfet_03v3_nvt, w=2 l=0.9) with every gate at VREF acts as one long native at zero
gate-source voltage and sets about 0.4 nA through a stack of two diode-connected nfet_01v8. The
upper device M2 sits in its own p-well over a deep n-well that is tied to VREF. Its body (PW) is
taken from a ladder of sixteen diode-connected PMOS between ground and the stack's middle node
(VMID), through a 4-bit transmission-gate tree of thick-oxide switches driven by local inverters
on the TRIM pins. The tree selects tap k = 15 - code, so a higher code biases M2's body further
back and raises VREF, and M2's body never rises above its source. A 23.6 pF MIM array (cref)
holds VREF, and a 3.2 pF MIM holds PW to ground.

When EN is high, a beta-multiplier bias feeds a PMOS-input folded-cascode error amplifier that
drives a pfet_01v8 pass device (w=660 l=0.19, nf=66). A res_high_po divider of nine equal units
(35 kOhm, R1/R2 = 4/5) closes the loop, and its 33 uA bleed keeps the loop stable at no load.
The amplifier is compensated into its cascode node, so the pass gate follows the supply, and a
twin of the compensation capacitor on the other fold node cancels the noise of the cascode
bias. In power-down the bias and the amplifier draw no current, the pass gate is pulled to VDD
and the output to ground.

These seven blocks make one rail, the subcircuit rail (top/rail.spice). The macro
(top/orrtrimwake.spice) holds two instances of it, xrf and xsyn, and only their wires, so both
rails are the same circuit with their own mismatch, trim and enable, and an antenna diode on
each input pin. The benches hang the wire loads between the blocks of a rail
(benches/wire_loads.spice, read from the assembled macro's extraction by layout/wire_loads.py)
on its inner nets, so the top level holds no ideal element.

::

   VDD 1.6-1.95 V (always on)
    |
    +--[vref]--------VREF--[cref]--VSS        always on
    |    ^ TRIM[3:0]                |
    |                               v
   EN-->[enbuf]--ENI/ENBI-->[bias]--IB-->[ea]
                              |             |  Cc: VOUT -> cascode node
                              +-- off in PD |  GATE ---[passfet]---VOUT---+-- 100 pF
                                                 PD: GATE->VDD           |-- 0..5 mA
                                                 PD: VOUT->VSS           |
                                       FB <--[fbdiv]--------------------+
                                                          one rail (top/rail.spice)

   VDD, VSS --+--[xrf:  rail]<-- EN,     TRIM0..TRIM3         --> VOUT
              +--[xsyn: rail]<-- EN_SYN, TRIM_SYN0..TRIM_SYN3 --> VOUT_SYN

   clk, rst_n, wr, wdata[5:0] -->[trimreg]--> EN, TRIM[3:0], ready
                                          --> EN_SYN, TRIM_SYN[3:0], ready_syn

Every figure below names its run and its source. "Extracted" means the whole circuit with
every block simulated from the C-only extraction of its drawn layout, and the wires between
the blocks as loads hung on the rail's nets by the benches: estimates in the runs on 356e7a6
and before, which the sections below quote; read from the assembled macro's extraction since
the macro was drawn (section 14). "Extracted whole" means the assembled macro's own flat
extraction, wires and both rails, as signoff/macro.toml simulates it. "Extracted reference" in a figure of an
earlier run means the reference core extracted and the other blocks schematic. "Model" means
model/ldo_model.py with parameters from block simulations. The rows of section 4 and the
figures of sections 7, 15 and 16 come from the sign-off run on commit 356e7a6 (``make signoff``,
every configuration in signoff/, both rails). signoff/orrtrimwake.toml and signoff/vref.toml
ended in SIGNOFF OPEN, with every item they failed on the open list (section 17), and the
configurations of the six other drawn blocks ended in SIGNOFF PASS. The later CI run on 43d5171,
with the wire loads read from the assembled macro and signoff/macro.toml in SIGNOFF PASS, gave
the same rows within these changes: phase margin 71.5 deg and psrr_100k 35.9 dB (both rails,
fast), wake_settle and
syn_wake_settle 1.85 us (slow), glitch_recovery 1.72 us, line_transient_1us 16.5 mV, the
isolation rows 1.69, 1.69, 0.98 and 0.026 mV, 100 ns supply edges +54 / -65 mV; the other rows
and the blocks' own rows gave the same figures. Sections that name the run
on 6ef2ef6 quote that earlier run, made before the second rail and the bias cell's KICK pull-up
were added.

2. Pins
=======

The macro's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - VDD
     - supply
     - 1.6 to 1.95 V, always on
   * - VSS
     - supply
     - ground
   * - EN
     - input
     - high enables the RF rail; low powers it down, and its reference stays on
   * - TRIM0..TRIM3
     - input
     - static trim code, binary; code 0 gives the lowest VOUT, 15 the highest, 8 is the reset code
   * - VOUT
     - output
     - 1.2 V RF rail, 0 to 5 mA, 100 pF load
   * - BIAS
     - input
     - high powers the RF reference's settling assist (section 5); low, it draws no current
   * - DRIVE
     - input
     - high cuts the tap tree from M2's body and drives the body from the assist's follower
   * - TIMER, TIMER_TAP
     - input
     - high runs the core timer and the tap timer; low empties their capacitors
   * - TICK, TICK_TAP
     - output
     - high once the core timer's or the tap timer's capacitor is charged, to trimreg
   * - EN_SYN
     - input
     - as EN, for the synthesizer's rail
   * - TRIM_SYN0..TRIM_SYN3
     - input
     - as TRIM0..TRIM3, for the synthesizer's rail
   * - BIAS_SYN, DRIVE_SYN, TIMER_SYN, TIMER_TAP_SYN, TICK_SYN, TICK_TAP_SYN
     - as above
     - as BIAS to TICK_TAP, for the synthesizer's rail
   * - VOUT_SYN
     - output
     - 1.2 V synthesizer's rail, 0 to 5 mA, 100 pF load

The register trimreg (logic/trimreg.sv) drives the enable, trim and settling-assist inputs of
both rails from the always-on clock domain and reads back the ticks of each assist's two timers.
It connects to EN, TRIM, BIAS, DRIVE, TIMER, TIMER_TAP, TICK and TICK_TAP for the RF rail and to
the same pins with the suffix _SYN for the synthesizer's rail. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - port
     - direction
     - function
   * - clk
     - input
     - always-on clock, 32.768 kHz
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released through a two-flop synchroniser
   * - wr
     - input
     - loads wdata on a rising edge of clk
   * - wdata[5:0]
     - input
     - {field, en, trim[3:0]}, written to the field that bit 5 selects (section 13)
   * - en
     - output
     - to the macro's EN pin, 0 after reset
   * - trim[3:0]
     - output
     - to TRIM3..TRIM0, 8 after reset
   * - ready
     - output
     - the RF rail is usable (section 13)
   * - bias
     - output
     - to BIAS, powers the assist's follower, 0 after reset
   * - drive
     - output
     - to DRIVE, drives the reference's body from the follower, 0 after reset
   * - timer
     - output
     - to TIMER, runs the core timer (a replica of the core's chain current), low empties its capacitor, 0 during reset
   * - timer_tap
     - output
     - to TIMER_TAP, runs the tap timer (a copy of the ladder's leakage), low empties its capacitor, 0 during reset
   * - tick
     - input
     - from TICK, the core timer's capacitor is charged, asynchronous
   * - tick_tap
     - input
     - from TICK_TAP, the tap timer's capacitor is charged, asynchronous
   * - en_syn
     - output
     - to the macro's EN_SYN pin, 0 after reset
   * - trim_syn[3:0]
     - output
     - to TRIM_SYN3..TRIM_SYN0, 8 after reset
   * - ready_syn
     - output
     - the synthesizer's rail is usable (section 13)
   * - bias_syn, drive_syn, timer_syn, timer_tap_syn
     - output
     - to BIAS_SYN, DRIVE_SYN, TIMER_SYN and TIMER_TAP_SYN, as bias, drive, timer and timer_tap
   * - tick_syn, tick_tap_syn
     - input
     - from TICK_SYN and TICK_TAP_SYN, as tick and tick_tap

3. Operating conditions
=======================

The macro is specified and simulated over the conditions below. The corners are tt (tt, 1.8 V,
27 C), slow (ss, 1.6 V, 0 C, resistors and capacitors high) and fast (ff, 1.95 V, 70 C,
resistors and capacitors low).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - minimum
     - typical
     - maximum
   * - supply VDD
     - 1.6 V
     - 1.8 V
     - 1.95 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - load current
     - 0 mA
     - 1 mA
     - 5 mA
   * - output capacitance (cap_mim_m3_1)
     -
     - 100 pF
     -
   * - EN edge, through a two-inverter driver
     -
     - 1 ns
     -
   * - trimreg clock
     -
     - 32.768 kHz
     -

4. Electrical characteristics
=============================

The table below holds every row of the specification and the project's own rows with the
limit and the least, typical and greatest value over the three corners, the row's temperature
and supply sweep and, where the row asks for it, 20 fixed-seed mismatch samples a corner.
"Typical" is the tt corner without mismatch. The rows of the synthesizer's rail (syn_*) are in
section 15, and the project's isolation, supply-edge and EN-pulse rows in sections 15 and 16.
Benches that act
on the trimmed part first run their own trim search at 27 C, 1.8 V and 1 mA and take the
picked code (7 at tt, 14 at slow, 2 at fast).

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 11 26

   * - row and condition
     - limit
     - minimum
     - typical
     - maximum
     - source
   * - function_tt: \|VOUT - 1.2 V\| after wake, trimmed, 1 mA, tt (mV)
     - <= 12
     -
     - 2.24
     -
     - extracted
   * - function: the same at every corner (mV)
     - <= 36
     - 2.24
     - 2.24
     - 10.7 (slow)
     - extracted
   * - regulation: \|VOUT - 1.2 V\| at 0-70 C, 1.6-1.95 V, 0/1/5 mA after trim (mV)
     - <= 36
     - 0.46
     - 7.41
     - 13.5 (slow, 70 C, 1.95 V, 0 mA)
     - extracted
   * - trim_residual: best code at 27 C (mV)
     - <= 12
     - 0.34
     - 2.24
     - 2.24 (tt)
     - extracted
   * - trim_residual_mc: best code, 20 samples a corner (mV)
     - <= 12
     - 0.06
     -
     - 6.19 (tt)
     - extracted
   * - untrimmed_error at code 8, 27 C, 20 samples (mV, printed)
     - none
     - 0.49
     - 7.19
     - 80.5 (slow)
     - extracted
   * - phase_margin, 0.1-5 mA (deg)
     - >= 45
     - 71.3 (fast, 0.1 mA)
     - 84.9
     - 86.8
     - extracted
   * - psrr_100k at 1 mA (dB)
     - >= 24
     - 35.8 (fast)
     - 36.2
     - 36.2
     - extracted
   * - wake_settle to 1% after the EN edge, 1 mA (us)
     - <= 5
     - 0.84
     - 1.25
     - 1.83 (slow)
     - extracted
   * - pd_current, EN and EN_SYN low, tt only (nA)
     - <= 40
     -
     - 0.740
     -
     - extracted
   * - quiescent_current, no load, EN_SYN low, tt only (uA)
     - <= 80
     -
     - 63.7
     -
     - extracted
   * - noise, 100 Hz-1 MHz, 1 mA, tt, estimate from .noise (uVrms, stretch)
     - <= 150
     -
     - 106.5
     -
     - extracted, .noise
   * - bias_startup (1 = started)
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - ref_startup (1 = started)
     - 1
     - 1
     - 1
     - 1
     - extracted
   * - body_reverse_bias: least of VMID - PW and VREF - PW (mV), extracted cell alone
     - >= 0
     - 3.94 (slow, power-on)
     - 5.28
     - 9.60
     - extracted cell alone
   * - junction_reverse_bias (project row): every junction of the cell (mV)
     - >= 0
     - -467.6 (fast, power-on)
     - -465.5
     - -465.1 (slow)
     - extracted cell alone, missed and open
   * - model_match: \|model - transistors\| over 16 codes, 27 C, 1.8 V, 1 mA (mV)
     - <= 4
     - 0.022
     - 0.048
     - 0.083 (fast)
     - model against extracted
   * - logic_bench: failed checks of trimreg's bench
     - 0
     -
     - 0
     -
     - RTL in Icarus
   * - logic_reset: unknown outputs after reset
     - 0
     -
     - 0
     -
     - RTL in Icarus
   * - flow_setup_slack, slow and fast Liberty, 5% derate (ns)
     - >= 0
     -
     - 4.386 (slow)
     -
     - routed trimreg
   * - flow_hold_slack, slow and fast Liberty, 5% derate (ns)
     - >= 0
     -
     - 0.089 (fast)
     -
     - routed trimreg
   * - flow_violations after routing
     - 0
     -
     - 0
     -
     - routed trimreg
   * - gmin_independence (project row): VREF shift when gmin drops tenfold (mV)
     - <= 0.1
     - 0.0003
     - 0.0008
     - 0.022 (slow)
     - extracted
   * - pd_current_corners (project row, stretch): power-down current at every corner, both rails down, code 8 (nA)
     - <= 20
     - 0.091 (slow)
     - 0.740
     - 15.5 (fast)
     - extracted
   * - pd_current_hot (project row, stretch): the same at 70 C and 1.95 V on every corner's process (nA)
     - <= 40
     - 1.68 (slow)
     - 4.08
     - 15.5 (fast)
     - extracted, signoff sim on 4e6d895
   * - ref_settle (project row): longest settling of VREF and PW after power-on at codes 0, 8 and 15 and both full-scale trim steps, EN low (ms)
     - <= 10
     - 4.35 (fast)
     - 329 (missed)
     - 33789 (slow, missed, out of reach)
     - extracted
   * - ref_settle_mc (project row): ref_settle over five fixed-seed samples at slow (ms)
     - <= 10
     - 31527
     -
     - 36197 (slow, missed, out of reach)
     - extracted

Every figure of the table comes from the sign-off run on 356e7a6, body_reverse_bias and
junction_reverse_bias from its run of signoff/vref.toml, except pd_current_hot (bench iq,
signoff sim at each corner on 4e6d895, section 7) and the logic rows. These come from
Icarus (trimreg_sim, sign-off sim at tt on 8ed2890) and from the OpenROAD flow (trimreg_flow,
sign-off sim at tt on 876fa78) with both fields of trimreg and both timers of each. The two
benches run once and have no process corner. The setup figure is set by the 5 ns bound on the asynchronous rst_n input, because
register-to-register paths have about 30 us of slack at this clock. The rows ref_settle and
ref_settle_mc are open, and the settling rows of the assist (ref_power_on and the ready rows)
are given in section 5 (section 17 lists what is open).

Each drawn block has its own configuration with one row on the block alone, judged on its
extraction in the same run. Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 36 12 14 14 14

   * - block
     - row
     - limit
     - tt
     - slow
     - fast
   * - cref
     - hold_capacitance, VREF to VSS at 10 kHz (pF)
     - >= 20
     - 23.6
     - 26.4
     - 20.9
   * - enbuf
     - enable_delay, EN to ENI, worse edge (ns)
     - <= 20
     - 1.29
     - 1.90
     - 1.04
   * - bias
     - output_current, IB into the amplifier's mirror input after a supply ramp and after an enable (uA)
     - 1.56 to 2.8
     - 2.02
     - 1.58
     - 2.75
   * - ea
     - input_offset, mean -/+ 3 sigma of 60 samples (mV)
     - +/-8
     - -6.12, +5.78
     - -6.17, +5.85
     - -5.93, +5.90
   * - passfet
     - full_load_drive, gate for 5 mA at 0.4 V across (mV)
     - >= 450
     - 742
     - 459
     - 1007
   * - fbdiv
     - ratio_error at VOUT, mean -/+ 3 sigma of 30 samples (mV)
     - +/-5
     - -2.95, +3.09
     - -2.95, +3.09
     - -2.95, +3.09

The enable_delay and output_current figures come from later runs of benches enbuf_delay and
bias_current at tt, slow and fast, extracted, with each block loaded as in the macro. ENI and
ENBI drive the same switch devices as in bias, ea and passfet, the amplifier's W=0.8 kick dummy
included with its gate at 0.67 V, and 15 fF of wire each. IB feeds a copy of the amplifier's
mirror input (xpb, pfet_01v8 8/2), so it settles at 0.449 V at slow and 0.885 V at fast, and
the bias cell gives the same current as in the macro (bench bias_start). The bias_startup row
was run again on bench bias_start at tt, slow and fast, extracted, with EN following VDD through
1 kOhm during the supply ramp, and the bias starts in 6.09 / 7.12 / 5.41 us from the start of
the ramp.

5. Power-on and trim-step settling
==================================

The reference runs on picoamperes, so on its own it settles slowly after power-on and after a
trim step: M2's body (PW) charges through a ladder tap that carries femtoamperes at slow onto the
3.2 pF hold capacitor, and VREF moves until PW has settled. A settling assist beside each rail's
reference (cell refassist) supplies that charge. While DRIVE is high it cuts the tap tree's
output SEL from PW and a follower copies SEL onto PW, so the tap settles only SEL. trimreg runs
the assist and raises ready from two timers in the same cell: a replica of the core's native
chain, which follows VREF's settling, and a copy of the ladder's leakage, which follows the
taps. Once BIAS is low the assist draws only leakage: 0.61 pA at slow, 2.9 pA at tt and 28 pA at
fast (bench refassist_follow, extracted cell, CI run of signoff/refassist.toml on f894349).
Section 13 gives the sequence.

Bench ref_start holds the whole rail with EN low. It ramps VDD from 0 V in 10 us with every node
at 0, at codes 0, 8 and 15, and then writes code 15 to a settled reference at code 0 and code 0
to one at code 15, with the assist's pins driven as trimreg drives them. VREF counts as settled
within 1% of its operating point, and PW within 1% of VMID. ready is worked out from trimreg's
cycles and the two timers' ticks of the same run. The times are listed below (sign-off run on
d4c36bd, every block extracted).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - event
     - tt, VREF / PW
     - slow, VREF / PW
     - fast, VREF / PW
   * - power-on at code 0
     - 20.7 ms / 20.7 ms
     - 0.148 s / 0.553 s
     - 2.80 ms / 2.80 ms
   * - power-on at code 8
     - 23.6 ms / 23.6 ms
     - 0.240 s / 0.600 s
     - 3.67 ms / 2.90 ms
   * - power-on at code 15
     - 30.6 ms / 7 us
     - 0.236 s / 8 us
     - 4.74 ms / 1 ms
   * - write, code 0 -> 15
     - 15.1 ms / 7 us
     - 0.129 s / 10 us
     - 1.78 ms / 5 us
   * - write, code 15 -> 0
     - 11.8 ms / 7.6 ms
     - 0.158 s / 0.463 s
     - 1.08 ms / 0.92 ms

Without the assist the slowest of these, PW after power-on at code 8 at slow, took 33.8 s
(sign-off run on 356e7a6). The bound of ideal followers on PW and VREF is 0.69 s there (design
review R20). Row ref_power_on asks for at most 3.4 s after power-on and is met at every corner;
row ref_settle (10 ms) stays out of reach at tt and slow.

The ready times of the same run are listed below, with their ratio to the settling time. trimreg
powers up at its reset code 8, so ready after power-on is judged at code 8. Rows ready_not_early
and ready_not_late hold that ratio between 1 and 2.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - event
     - tt
     - slow
     - fast
   * - core tick / tap tick
     - 6.63 ms / 58.5 us
     - 65.2 ms / 38.0 ms
     - 0.637 ms / 0.33 us
   * - power-on at code 8, ready (ratio)
     - 40.5 ms (1.71)
     - 0.838 s (1.40)
     - 4.44 ms (1.21)
   * - write 0 -> 15, ready (ratio)
     - 20.3 ms (1.34)
     - 0.196 s (1.52)
     - 3.11 ms (1.75)
   * - write 15 -> 0, ready (ratio)
     - 13.5 ms (1.14)
     - 0.571 s (1.23)
     - 1.89 ms (1.76)

Mismatch moves both the settling and the timers. Over five fixed-seed samples at slow in the same
run, two samples settle after power-on in 0.46 and 0.66 s, and in three PW is not back within its
band at the end of the bench's 3.5 s, because the follower lets go of PW a few millivolts off.
The core timer's tick spreads from 45 to 92 ms. Rows ready_not_early_mc and ready_not_late_mc
are not met and are listed in section 17. After a write to codes 13 and 14 the assist leaves PW
to the tree, because its follower cannot reach within a few millivolts of a tap below about
80 mV; there PW settles in seconds at slow.

The supply ramp must not lift PW above VMID or VREF at any time (row body_reverse_bias, least
4.95 / 3.70 / 9.45 mV at tt / slow / fast with the assist idle, bench vref_body, extracted cell,
CI run of signoff/vref.toml on f894349). The power-on of VREF, VMID and PW at code
8 in the sign-off run on d4c36bd is shown below on a logarithmic time axis.

.. image:: power_on.png

6. Trim procedure
=================

The part is trimmed once at 27 C, 1.8 V and 1 mA. VOUT is measured at all sixteen codes with EN
high, and the trim picker (model/trim.py, ``pick_code``) chooses the code whose output is
nearest 1.2 V, the lower code on a tie. The picked code is then written to trimreg with en = 1.
The trim curves of the sign-off run on 356e7a6 are shown below, and the figures of this
paragraph come from the run on 6ef2ef6. The codes are monotonic at every corner and
sample, the range is 132 to 153 mV, and the largest step is 11.3 mV without mismatch and
19.7 mV over the mismatch samples.

.. image:: trim_curves.png

The untrimmed output at code 8 lies from -13.0 to +18.7 mV at tt, -74.2 to -42.1 mV at slow and
+41.3 to +72.3 mV at fast. Over the mismatch samples the picked codes are 6-10 at tt, 13-15 at
slow and 1-3 at fast.

7. Power-down and wake
======================

With EN and EN_SYN low only the two references, their inverters and the leakage of the other
blocks draw current. Bench iq holds both rails down at code 8 and averages the supply current
from 10 to 45 us of a transient, first at the corner's own temperature and supply (ipd_na) and
then, in a second transient on the same process, at 70 C and 1.95 V (ipd_hot_na), where the
leakage is largest. Row pd_current judges ipd_na at tt against 40 nA. The stretch rows
pd_current_corners (20 nA) and pd_current_hot (40 nA) print ipd_na and ipd_hot_na at every
corner. The power-down current is listed below (bench iq, signoff sim at tt, slow and fast on
4e6d895, every block extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - both rails down, EN and EN_SYN low, code 8
     - tt
     - slow
     - fast
   * - at the corner's temperature and supply, ipd_na (nA)
     - 0.740 (27 C, 1.8 V)
     - 0.0907 (0 C, 1.6 V)
     - 15.5 (70 C, 1.95 V)
   * - at 70 C and 1.95 V, ipd_hot_na (nA)
     - 4.08
     - 1.68
     - 15.5

The fast corner's own conditions are 70 C and 1.95 V, so its two figures are equal. At 70 C most
of the current is the pass devices' off leakage and the references' own current
(notes/pd-leakage.md splits one rail's share by block), and the ss devices leak least. The deck
solves with KLU and pivrel=1, because with Sparse's defaults the operating point at slow was
lost and the transient op that followed left both references unstarted
(notes/iq-slow-start.md).

One enabled rail draws 63.7 uA at no load, of which the divider's bleed is 33 uA, and both rails
draw 127.4 uA (section 15). On a 1 ns EN edge the bias starts within 0.12 us at slow, the
amplifier pulls the pass gate down, and VOUT settles within 1% of its final
value in 1.25 us at tt and 1.83 us at slow (1 mA), with the other rail enabled at 5 mA. The
final value is the DC operating point with EN high. The reference moves by at most 0.47 mV at
the enable edge (vref_kick_mv of the wake bench). The figures of this paragraph come from the
sign-off run on 356e7a6 (extracted).

.. image:: wake.png

8. Stability over load
======================

The loop gain is measured with a Tian probe at the feedback node, at the trimmed code. Phase
margin, unity-gain frequency and gain margin at each load are listed below (sign-off run on
6ef2ef6, extracted). 0 mA, with the divider's bleed as the only load, is outside the
phase-margin row and is printed under its own name. Its aim of 45 degrees set the divider's
unit length once every block was drawn (notes/fbdiv-layout.md).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - load
     - tt: PM / UGF / GM
     - slow: PM / UGF / GM
     - fast: PM / UGF / GM
   * - 0 mA
     - 51.9 deg / 1.50 MHz / 9.7 dB
     - 57.3 deg / 1.18 MHz / 10.0 dB
     - 46.4 deg / 1.87 MHz / 9.6 dB
   * - 0.1 mA
     - 76.3 deg / 1.62 MHz / 10.7 dB
     - 79.8 deg / 1.23 MHz / 11.2 dB
     - 71.3 deg / 2.13 MHz / 10.5 dB
   * - 0.3 mA
     - 82.3 deg / 1.60 MHz / 12.6 dB
     - 84.3 deg / 1.21 MHz / 13.4 dB
     - 79.4 deg / 2.12 MHz / 12.1 dB
   * - 1 mA
     - 84.9 deg / 1.59 MHz / 16.5 dB
     - 86.1 deg / 1.21 MHz / 17.7 dB
     - 83.1 deg / 2.10 MHz / 15.5 dB
   * - 3 mA
     - 85.7 deg / 1.58 MHz / 20.7 dB
     - 86.7 deg / 1.20 MHz / 21.9 dB
     - 84.2 deg / 2.08 MHz / 19.4 dB
   * - 5 mA
     - 85.8 deg / 1.58 MHz / 22.5 dB
     - 86.8 deg / 1.20 MHz / 23.7 dB
     - 84.5 deg / 2.08 MHz / 21.2 dB

.. image:: loop_gain.png

9. Load step
============

The stability bench releases the load from 5 mA to 0 mA in 100 ns. The output rises by 142 mV
at tt (153 mV at slow, 134 mV at fast) and is back within 1% of its no-load operating point
after 0.92 us (1.19 us at slow, 0.70 us at fast), in the sign-off run on 6ef2ef6 (extracted).
The rise comes from the pass device's current charging the 100 pF load until the loop pulls
the gate up.

10. Supply rejection
====================

Supply rejection is the ratio of an AC unit on VDD to VOUT at 1 mA and the trimmed code. At
100 kHz it is 36.2 dB at tt, 36.2 dB at slow and 35.8 dB at fast (sign-off run on 6ef2ef6,
extracted). It falls above the loop's unity-gain frequency and has its least value near
20 MHz, where the pass gate no longer follows the supply.

.. image:: psrr.png

11. Noise
=========

The integrated output noise from 100 Hz to 1 MHz at 1 mA and tt is 106.5 uVrms, an estimate
from ngspice's .noise with the sparse solver (bench noise, sign-off run on 6ef2ef6, extracted).
This meets the 150 uVrms stretch row. The model bench of the same run splits it by block
(section 12): the loop without the reference gives 105.9 uVrms, the reference after Cref
12.3 uVrms and the divider 20.8 uVrms. The loop's noise was 155 uVrms until the amplifier got a
twin of Cc on its other fold node. Before, the bias cell's noise on the cascode bias moved the
fold node that carries Cc, and Cc passed it to the pass gate. The twin returns the same current
through the load mirror, which cancels it (notes/loop-noise.md). The spectrum below is the
model's record from the parameters of the same run. In it the reference dominates below about
300 Hz, and the loop's flat part near 100 nV/rtHz above it.

.. image:: noise_spectrum.png

12. Model
=========

The model (model/ldo_model.py) gives the output as

``VOUT = (1 + R1/R2) (VREF(code, T) + VOS(T)) - (I - 1 mA) Rout + (VDD - 1.8 V) / PSRR_dc``

with ``VREF = VGS3 + VGS2(0) + gamma (sqrt(2phiF + VSB) - sqrt(2phiF))`` and
``VSB = VMID (1 - k/16)``, k = 15 - code. The model carries one parameter set per rail per
corner. Bench ``model`` fits the RF rail's set and bench ``model_syn`` (``python3 -m
benches.model --rail syn``) the synthesizer's, each from block runs on that rail's own netlist,
wire loads and mismatch seed. Each run writes model_parameters.json, which names its rail and
corner, and ``read_parameter_file`` in model/ldo_model.py loads the set of a named rail and
corner and refuses a file of any other.

The bench simulates each block alone at the corner, every block extracted. The reference with
Cref gives VREF at every code and VMID at 0, 27 and 70 C, from which VGS2(0), gamma and 2phiF
are fitted. The loop without the reference, fed from a source at VREF, gives VOS, Rout and its
own line sensitivity, and the divider alone, loaded by the rail's FB wire and the amplifier's
input gate, gives R1/R2. Between the three temperatures each term follows its quadratic. The
parameters at 27 C are listed below (benches model and model_syn, signoff sim at tt, slow and
fast on 4e6d895, every block extracted). Without mismatch the two rails are one circuit under
equal wire loads, so their sets agree to every digit shown.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter at 27 C, both rails
     - tt
     - slow
     - fast
   * - 1 + R1/R2
     - 1.800
     - 1.800
     - 1.800
   * - VOS (mV)
     - 0.165
     - 0.135
     - 0.207
   * - Rout (mOhm)
     - 46.5
     - 45.9
     - 49.3
   * - line sensitivity 1/PSRR_dc (uV/V)
     - 221
     - 233
     - 179
   * - gamma (V^0.5) / 2phiF (V)
     - 0.320 / 0.50
     - 0.422 / 1.01
     - 0.309 / 0.46
   * - largest fit error of VREF over 0, 27 and 70 C (mV)
     - 0.027
     - 1.38 (70 C)
     - 0.045

Each bench then simulates its own rail's transistors at all 16 codes (27 C, 1.8 V, 1 mA) and
prints the largest difference from the model (err_mv). The rows model_match and model_match_syn
allow 4 mV at every corner. Their figures come from the model against the extracted layout of
every block, in the same runs, and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - largest \|model - transistors\| over 16 codes (mV)
     - tt
     - slow
     - fast
   * - model_match, RF rail (bench model)
     - 0.048 (code 15)
     - 0.022 (code 1)
     - 0.083 (code 15)
   * - model_match_syn, synthesizer's rail (bench model_syn)
     - 0.048 (code 15)
     - 0.022 (code 1)
     - 0.083 (code 15)

At slow, 70 C the trim steps grow with the code, which the square-root body term cannot follow,
and the fit leaves 1.38 mV at VREF there (notes/model-first-cut.md). Elsewhere the fit holds
within 0.05 mV.

Records too long for CI use the model (``make records``, or ``python3 model/records.py --run
RUN --label NAME`` on a sign-off run folder, with ``--rail syn`` for the synthesizer's rail).
The records below were made from the RF rail's model parameters of the sign-off run on 6ef2ef6. Over 0-70 C at 1.8 V and 1 mA, the trimmed code
drifts by -4.9 mV at tt (code 7), +11.4 mV at slow (code 14) and -9.8 mV at fast (code 2), each
inside the plan's +/-18 mV temperature budget. The bench regulation, on transistors, finds a
largest error of 13.5 mV at slow, 70 C over the same range in the same run.

.. image:: vout_temperature.png

In the same records the model's trim curves at 27 C span 142.9 mV (tt), 139.5 mV (slow) and
146.0 mV (fast), with largest steps of 11.0, 10.1 and 11.4 mV, monotonic, and pick codes 7, 14
and 2. Its noise from 100 Hz to 1 MHz is 106.6 uVrms at tt, 112.1 uVrms at slow and
100.9 uVrms at fast, with the reference spectrum taken at code 8.

13. Control logic
=================

trimreg is an always-on register of 152 flip-flops on the 32.768 kHz clock. It holds one
field for each rail, the RF rail (en, trim, bias, drive, timer, timer_tap, tick, tick_tap and
ready) and the synthesizer's rail (the same ports with the suffix _syn). A write loads en and
trim into the field that wdata[5] selects and leaves the other field as it was, including its
sequence. The write format is listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 58 20

   * - bit
     - name
     - meaning
     - reset value
   * - 5
     - field
     - 0 writes the RF rail's field, 1 the synthesizer's rail's field
     - not stored
   * - 4
     - en
     - enable of the selected rail, to EN or EN_SYN
     - 0
   * - 3:0
     - trim
     - trim code of the selected rail, to TRIM or TRIM_SYN
     - 8

13.1 Settling sequence
----------------------

Each field runs its reference's settling assist (cell refassist) through one sequence after
reset release and after every write that changes its trim code. A write that changes only en
does not start it. The assist has two timers, each run by its own pin and reporting on its own
tick. The core timer is charged by a replica of the core's chain current and the tap timer by
a copy of the ladder's leakage, so each tick marks out the settling of its own part of the
reference at every corner. The number of ticks counted on each timer depends on the event that
started the sequence, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - event
     - starts on
     - core ticks
     - tap ticks
   * - power-on
     - the synchroniser's release edge R, the second rising edge of clk that samples rst_n high
     - CORE_TICKS_POWER, 6
     - TAP_TICKS_POWER, 22
   * - driven write
     - the edge W of a write that changes the code to 0..12
     - CORE_TICKS_DRIVEN, 2
     - TAP_TICKS_DRIVEN, 15
   * - plain write
     - the edge W of a write that changes the code to 13..15
     - CORE_TICKS_PLAIN, 3
     - TAP_TICKS_PLAIN, 0

The counts were fitted to the timers of the extracted refassist cell.

A timer rises on R after reset and one edge after the write's edge otherwise. tick is sampled
by two flip-flops, and a tick first sampled high on edge S is counted on S + 2. The timer falls
on the edge that counts a tick and rises again on the next edge, so its capacitor is emptied
for one cycle. Only rising edges of the synchronised tick are counted, and only those first
sampled after the edge on which the timer rose, because an earlier one belongs to the charge
before it. If no tick is counted within TICK_TIMEOUT cycles of the timer rising, one is counted
anyway on that edge. A timer stays low once its count is reached, and a timer whose count is 0
never rises. The outputs of one field are listed below by edge.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - output
     - after power-on
     - after a write
   * - trim
     - 8 from reset
     - the new code from the write's edge
   * - bias
     - rises on R + START_CYCLES (32), falls on C + 1
     - rises on the write's edge, falls on C + 1
   * - drive
     - rises on R + START_CYCLES + BIAS_CYCLES (64) for codes 0..12, low from C
     - rises on the edge that counts the first core tick for codes 0..12, low from C
   * - timer, timer_tap
     - rise on R, low from the edge that reaches their count
     - rise on the write's edge + 1, low from the edge that reaches their count
   * - ready
     - rises on C + 2
     - rises on C + 2

C is the first edge on which both counts are reached and the sequence's floor has passed. After
power-on the floor is R + START_CYCLES + BIAS_CYCLES (R + 64), and after a plain write it is
W + PLAIN_MIN_CYCLES (W + 100). A driven write has no floor, and one whose two counts are 0 has C
on its own edge. drive stays low for codes 13 to 15, because their taps sit near VSS, where the follower cannot reach, and
the tree alone sets the body there. If C falls on the edge on which drive would rise, drive
stays low.

A write that changes the code during a sequence, on any edge up to C + 2, starts it again on
its own edge. bias stays high, drive and both timers fall on that edge, and the timers rise again
one edge later. The new sequence takes the counts of the new code's kind, except during the
sequence after reset, which keeps the power-on counts and its end no earlier than
R + START_CYCLES + BIAS_CYCLES, so that firmware writing its code right after reset does not
shorten the power-on wait. In the restarted sequence drive rises on the first counted core tick.
A plain write that restarts a sequence sets the plain floor from its own edge, and the floor of an
earlier plain write no longer holds. During the power-on sequence the later of the power-on
floor and the plain floor holds. A driven write clears the plain floor, also when it restarts a
plain sequence.

A field's ready rises on C + 2 if en is high and the wake count (WAKE_CYCLES after en rises) has
run out, and otherwise on the edge where both hold. ready is 0 whenever en is 0, and it falls on
the same clock edge as en or as a change of the code. A write of the present code changes
nothing. Reset gives both fields code 8 with en, bias, drive, both timers and ready low.

The synchroniser leaves reset low, so a tick already high at release is taken as first sampled
on R + 1 and counted on R + 3. A tick that stays high after being counted is counted once, and
later intervals end by timeout.

The edges of each sequence follow from the tick times. A tick d after its timer rises on edge T
is first sampled on the first edge after T + d and counted two edges later, so each counted tick
adds d rounded up to whole cycles plus three. The testbench's tick model uses the tick times of
the extracted refassist cell, listed below with the edges that follow from them. Every edge of
the slow, tt and fast columns is printed by a timeline of the default run of trimreg_sim (sign-off
sim at tt on 8ed2890), and the no-tick column is worked from TICK_TIMEOUT. The no-tick edges of a
driven write also appear in that run, where the core ticks are counted and the tap tick never
comes.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - tick after its timer rises
     - slow
     - tt
     - fast
   * - core timer
     - 65.2 ms
     - 6.63 ms
     - 0.637 ms
   * - tap timer
     - 38.0 ms
     - 58.5 us
     - 0.325 us

The edges after each kind of event are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - edge, after the event's edge
     - slow
     - tt
     - fast
     - no tick
   * - cycles per counted core tick
     - 2140
     - 221
     - 24
     - 16385
   * - cycles per counted tap tick
     - 1249
     - 5
     - 4
     - 16385
   * - drive after a driven write
     - 2140
     - 221
     - 24
     - 16385
   * - ready after power-on (6 and 22 ticks)
     - 27479 (838.6 ms)
     - 1327 (40.5 ms)
     - 145 (4.43 ms)
     - 360471 (11.0 s)
   * - ready after a driven write (2 and 15 ticks)
     - 18737 (571.8 ms)
     - 444 (13.5 ms)
     - 62 (1.89 ms)
     - 245777 (7.50 s)
   * - ready after a plain write (3 and 0 ticks)
     - 6422 (196.0 ms)
     - 665 (20.3 ms)
     - 102 (3.11 ms, on the floor)
     - 49157 (1.50 s)

After power-on the first tick of each timer is counted one edge earlier than the table gives,
because the timers rise on R itself, and the power-on figures include this. The tap timer sets
the slow power-on and driven sequences and the fast driven one, and the core timer the others,
except the fast plain write, whose three core ticks end on +72 and which ends on its floor. The
timeout is a fallback and not the normal path, and it bounds ready to 11.0 s after reset release
and 7.50 s after a write even if neither timer ticks. Both fields share one set of parameters, because the rails are the same
circuit. The parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - parameter
     - value
     - time
     - use
   * - START_CYCLES
     - 32
     - 0.98 ms
     - from R to bias rising after power-on
   * - BIAS_CYCLES
     - 32
     - 0.98 ms
     - follower settling after power-on, from bias rising to drive rising and the earliest end
   * - PLAIN_MIN_CYCLES
     - 100
     - 3.05 ms
     - earliest end after a write of a code 13..15, from the write's edge
   * - CORE_TICKS_POWER, TAP_TICKS_POWER
     - 6, 22
     -
     - core and tap ticks counted after reset, and after a code written during that sequence
   * - CORE_TICKS_DRIVEN, TAP_TICKS_DRIVEN
     - 2, 15
     -
     - core and tap ticks counted after a write of a code 0..12
   * - CORE_TICKS_PLAIN, TAP_TICKS_PLAIN
     - 3, 0
     -
     - core and tap ticks counted after a write of a code 13..15
   * - TICK_TIMEOUT
     - 16384
     - 0.50 s
     - longest wait for one tick, on each timer
   * - WAKE_CYCLES
     - 1
     - 30.5 us
     - at least the 5 us of row wake_settle, against 1.80 us at slow from the wake bench in the run on 6ef2ef6

13.2 Verification
-----------------

The bench trimreg_sim runs trimreg in Icarus with a tick model for each of the four timers,
whose tick rises a set time after its timer rises and falls 2 us after the timer falls. The RF
field takes the slow ticks and the synthesizer's field the typical ones unless a sequence sets
others, and the tick times are those of the extracted refassist cell (section 13.1). The fast tap
tick (0.325 us) is shorter than one clock cycle. A reference model of the
sequence steps on every rising edge from the same inputs, and every output of both fields is
compared with it 1 ns after each edge and after each reset assertion. A change of any output
away from a rising edge or a reset counts as a failure. Directed timelines check each undisturbed
sequence on every edge against edges worked out from the tick model alone. The directed
sequences cover the three kinds of event at each corner and with the two timers at different
corners, en written and dropped during a sequence, restarts while both timers run and on the
edges of a core tick, a tap tick, the last tick, bias falling and settling, codes written during
the power-on sequence before and after drive rises, plain writes whose counts end before and after
their floor, a plain sequence restarted by a plain and by a driven write, plain codes written
during the power-on sequence with counts ending before and after the plain floor, power-on at the
fast ticks, ticks that never come, ticks stuck high after
their first rise and high throughout (after reset as well), writes to the two fields on
neighbouring edges, and reset asserted at any point. The random part (300 operations, seed 20117)
draws writes, tick times over each timer's range, ticks near the timeout, missing and stuck
ticks, and resets. Every output of both fields is tested for unknown values around each reset.
The bench runs twice, with the default counts and with the counts set to 0 wherever the
defaults allow (0 core ticks for every event, 3 and 2 tap ticks after power-on and after a
driven write, none after a plain write, PLAIN_MIN_CYCLES 0), so that a timer that never rises, a
write that settles on its own edge and a power-on sequence that ends on R + 64 are covered.

The figures of the default run are listed below (trimreg_sim, sign-off sim at tt on 8ed2890, whose logic is that of 876fa78, 148.2 s of simulated time).

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - item
     - RF
     - synthesizer's
   * - writes
     - 220
     - 242
   * - ready rises after power-on, a driven write and a plain write
     - 12, 37, 18
     - 13, 31, 18
   * - drive rises, sequences at codes 13 to 15
     - 70 and 34
     - 62 and 42
   * - plain sequences ending on their floor and after it
     - 11 and 12
     - 3 and 17
   * - core ticks counted, by timeout, by timeout with tick high
     - 285, 10, 2
     - 245, 41, 7
   * - tap ticks counted, by timeout, by timeout with tick high
     - 940, 169, 50
     - 1197, 66, 29
   * - tick rises ignored as first sampled on or before the timer's rise (core and tap)
     - 0 and 0
     - 0 and 2
   * - restarts in the start, follower, timing, release and quiet phases
     - 4, 1, 50, 1, 1
     - 5, 1, 69, 1, 1
   * - restarts on the edge of a core tick and of a tap tick
     - 2 and 3
     - 2 and 7
   * - en written during a sequence, en dropped while ready
     - 32 and 13
     - 40 and 10
   * - writes that change the field while the other field is ready or in a sequence
     - 68 and 91
     - 68 and 110
   * - resets in a sequence, during the wake count, while ready and with en low
     - 3, 1, 11, 8
     - 4, 1, 11, 7

Resets were asserted 15 times between edges, 3 times just before an edge, 3 times on an edge
and 2 times just after. Neither run found a failure or an unknown output after reset (the run
with counts of 0 took 18.9 s of simulated time). The planted fault ready_kept_on_trim (a trim
write that does not restart its field's sequence) gave 200 failed checks in each of the two runs
of the same bench on 8ed2890, where the bench stops, and no unknown output after reset.

13.3 Hardening
--------------

trimreg is hardened by the kit's stock OpenROAD flow on sky130hd (flow/trimreg/), with the
ss_100C_1v60 and ff_n40C_1v95 Liberty corners and a 5% derate. The four tick inputs have the same
5 ns bound and no hold check as rst_n. timer and timer_tap of each field are gated by the reset
synchroniser's output, so that they rise on the release edge and are low during reset. The
figures of the run are listed below (trimreg_flow, sign-off sim at tt on 876fa78).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - item
     - value
   * - die
     - 140.4 x 140.4 um (19707 um2), 40% core utilisation
   * - cells besides the fill
     - 1186, with 152 flip-flops and 234 tap cells
   * - worst setup slack
     - 4.386 ns (slow)
   * - worst hold slack
     - 0.089 ns (fast)
   * - DRC, antenna, slew, capacitance and fanout violations
     - 0

The setup figure is set by the 5 ns bound on the asynchronous inputs, because register paths
have about 30 us of slack at this clock. The flow's ``make lvs`` fails as installed and is not
run, so the hardened logic has no LVS.

.. image:: trimreg_layout.png

14. Layout
==========

Every block is drawn by its own gdstk script in layout/ (``make layout`` writes build/gds/).
The kit's rules and device shapes (MOS strips, taps, vias, the res_high_po resistor and the MIM
unit) are in layout/kit.py, which every script imports, so a script holds only its block's
placement, matching and wiring. Each block has its own configuration in signoff/, which runs
Magic's DRC, the kit's KLayout deck sky130A_mr.drc, netgen LVS and a C-only extraction, and judges one row on
the block alone (section 4). In the sign-off run on 6ef2ef6 every block passed DRC, LVS and
extraction, and every bench of the whole circuit simulated the seven extractions, with the
wires between the blocks as estimated loads. Since then both rails are assembled into one
drawn cell (section 14.1), whose extraction gives the wire loads. The blocks are listed below. The bias cell gained its KICK hold devices after that run, and its
size is from the run of signoff/bias.toml on 79b758e, which passed DRC, LVS and output_current.

sky130A_mr.drc has no rule for the least enclosure of diffusion and tap by the HV marker
(75/20, 0.18 um); the kit's other KLayout deck, sky130A.lydrc, has it as hvdifftap.22 among its
front-end rules, which that deck leaves off. That deck with its front-end rules on, on one
thread, was run outside CI on build/gds/vref.gds and build/gds/orrtrimwake.gds of 7558711 and
listed no hvdifftap.22 item. It lists items of other rules in those cells (licon.7, licon.12,
capm.2b, capm.10, m1.3ab, m2.3ab, m3.3ab), which were not looked into. CI does not run that deck.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 46 20

   * - block
     - size (um)
     - area (um2)
     - placement and matching
     - own row
   * - vref
     - 75.1 x 75.6
     - 5,676
     - M2 and M3 in common centroid with dummies, the native chain split about the same centre, M2 in its deep n-well
     - body_reverse_bias (locked), junction_reverse_bias
   * - cref
     - 131.0 x 100.8
     - 13,205
     - twelve 31 x 31 um MIM units in a 4 x 3 array, top plates on a met4 bus
     - hold_capacitance
   * - enbuf
     - 4.9 x 7.0
     - 34
     - two inverters on one diffusion pair
     - enable_delay
   * - bias
     - 52.9 x 23.7
     - 1,251
     - the K = 4 pair in one row with xm1 in the centre, the output sinks about it and end dummies; mirror interdigitated; the resistor in three straight segments; the KICK hold pair on one diffusion above the VDD rail
     - output_current
   * - ea
     - 90.2 x 72.2
     - 6,513
     - input pair in common centroid (AA BB BB AA) with dummies; load mirror and folding sinks in 2-D common centroid with dummies; Cc, its twin, Cd and the tail's capacitor as MIMs
     - input_offset
   * - passfet
     - 35.7 x 17.6
     - 626
     - 66 fingers of 10 um on one diffusion, source and drain on 4.4 um met2 bands, n-taps on three sides
     - full_load_drive
   * - fbdiv
     - 74.6 x 45.3
     - 3,378
     - nine units interleaved (R2 odd, R1 even columns) about one centroid, a dummy at each end; Cff beside
     - ratio_error
   * - sum
     -
     - 30,684
     - one rail's blocks, before placement, straps and supply rails
     -
   * - orrtrimwake
     - 313.0 x 352.0
     - 110,176
     - both rails assembled, two of each block (61,368 um2), a utilisation of 56% (section 14.1)
     - macro_wake, macro_wake_syn

The source and drain metal of the pass device is sized for 5 mA against the kit's
current-density limit of 2.8 mA/um on met1 and met2, and the IR drop at 5 mA was worked by hand
(12.1 mV in all, notes/passfet-layout.md), because extraction gives capacitance only. The
planted layout fault divider_open_join, a join of the divider's upper resistor left out of its
drawing, fails LVS of fbdiv in the same run. The blocks are shown below at one scale, followed
by the reference core.

.. image:: blocks_layout.png

.. image:: vref_layout.png

14.1 The assembled macro
------------------------

layout/orrtrimwake.py draws both rails as one cell, orrtrimwake (``make layout`` writes
build/gds/orrtrimwake.gds and the LEF abstract build/lef/orrtrimwake.lef). It places each
rail's seven blocks from their own GDS by a placement table and draws the wires, straps and
pins by hand; the synthesizer's rail is the mirror image of the RF rail about the centre line.
In each rail, from the bottom edge: the reference core (turned over, so its TRIM pins face the
edge) beside the bias cell and the enable buffer; the hold capacitor; the amplifier; the divider
beside the pass device. The reference core is 205 um from its pass device. A p+ guard ring on
VSS, 2 um of met1 over a 1.4 um tap, runs round the macro and down its centre between the
rails. VREF and FB run in the outer channel, 3 um apart; EN up a channel between the reference
core and the bias cell; the 8 um VDD trunk on met4 down the centre channel over IB, ENI and ENBI
(notes/macro-layout.md).

.. image:: macro_layout.png

The macro is 313.0 x 352.0 um in its LEF (110,176 um2; the drawing's own box is 309 x 352 um,
108,770 um2, signoff's area figure). The LEF abstract is CLASS BLOCK with the pins below and
obstructions over the whole macro on li1 to met5, but for the 2 um strip of each edge where a
layer has pins; each input pin states its gate area (ANTENNAGATEAREA, 0.225 um2 on EN and
EN_SYN, 0.84 um2 on each TRIM pin) and its diode (ANTENNADIFFAREA 0.64 um2). Pins, all on the
edge and 2 um deep, x from the macro's left edge:

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 38 12

   * - pin
     - layer
     - edge
     - x (um)
     - width (um)
   * - TRIM3, TRIM2, TRIM1, TRIM0
     - met2
     - bottom
     - 30.23, 43.83, 57.43, 71.03
     - 0.3
   * - EN
     - met2
     - bottom
     - 89.00
     - 0.3
   * - EN_SYN
     - met2
     - bottom
     - 224.00
     - 0.3
   * - TRIM_SYN0, TRIM_SYN1, TRIM_SYN2, TRIM_SYN3
     - met2
     - bottom
     - 241.97, 255.57, 269.17, 282.77
     - 0.3
   * - VSS
     - met3
     - top
     - 50.00 and 263.00
     - 4.0 each
   * - VOUT
     - met3
     - top
     - 105.50 to 135.27
     - 29.8
   * - VDD
     - met4
     - top
     - 146.50 to 166.50
     - 20.0
   * - VOUT_SYN
     - met3
     - top
     - 177.73 to 207.50
     - 29.8

Straps. The VDD, VOUT and VSS straps are sized for 10 mA, both rails at 5 mA, against the kit's
current-density limits (2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.29 mA a via1,
0.48 mA a via2 or via3). Extraction gives capacitance only, so the IR drop is worked by hand
(notes/macro-straps.md): from the VDD pin to the far end of a pass device 4.1 mV at 5 mA (the
8 um met4 trunk 1.32 mV, the met3 strap along and beside the device 2.10 mV, the rest in the
shared strap and the via arrays), besides the 12.1 mV inside the pass device's cell; from the
VOUT strap that the loop regulates to the VOUT pin 0.36 mV at 5 mA, 0.07 mV/mA of load
regulation. Neither drop is simulated. The VSS pins carry only the macro's own quiescent current,
at most 63.7 uA a rail; the amplifier's share returns through at most 7.1 Ohm of guard ring, which
moves VOUT by at most 0.4 mV, a constant that the trim takes out.

Antenna diodes (review R23). Every input pin carries a 0.8 x 0.8 um n+ diode to the substrate,
the kit's sky130_fd_pr__diode_pw2nd_05v5, drawn beside the pin and present in the schematic, so
LVS counts all ten. By the kit's rule (technology LEF, partial side-area ratio) 0.64 um2 of diode
raises the limit from 400 to 2856. With 300 um of chip-level routing on met3 to each pin, EN and
EN_SYN reach 2133 and the TRIM pins 571; the longest routes allowed are 868 um of met2 or 401 um
of met3 on EN, 3407 um of met2 or 1499 um of met3 on a TRIM pin (notes/antenna-ratio.md, worked
by hand; no antenna check was run).

Sign-off. signoff/macro.toml (kind analog) lists the assembled cell alone, so its checks judge
the whole drawing. In its run on commit e03df43 it ended in SIGNOFF PASS: DRC clean in Magic's
full rules and the kit's KLayout deck sky130A_mr.drc, netgen matching 472 devices (two rails of 231 and ten
antenna diodes) against top/orrtrimwake.spice with the blocks' schematics, the extraction and the
LEF accepted. Its two rows run the wake bench on the assembled macro's flat extraction at tt:
1.27 us for the RF rail (macro_wake) and 1.27 us for the synthesizer's rail (macro_wake_syn),
against 5 us, with VOUT 2.24 mV from 1.2 V at the end of each. Its planted faults, the TRIM pins
numbered left to right as if the reference core were not turned over and the pass device's VSS
strap left out, both fail its LVS.

Wire loads. layout/wire_loads.py sums the capacitance that the assembled extraction holds on
each net between blocks and takes off what the blocks' own extractions hold on its pins:
VREF 18.4 fF, FB 9.2 fF, GATE 11.0 fF, ENI 53.7 fF, ENBI 58.3 fF and IB 34.5 fF in each rail
(benches/wire_loads.spice, from the drawing on e03df43), where the estimates were 20, 10, 20, 15
and 15 fF and IB had none. With them the wake bench on the blocks' extractions settles in
1.27 us at tt (signoff sim on 968fe78), against 1.25 us with the estimates.

15. The synthesizer's rail
==========================

The synthesizer's rail (xsyn, pins EN_SYN, TRIM_SYN0..TRIM_SYN3 and VOUT_SYN) is the same
circuit as the RF rail, trimmed and enabled on its own. Its rows run on benches that
instantiate one rail, like the RF rail's, and a mismatch sample of the synthesizer's rail draws
from seed + 1000, so its 20 samples a corner differ from the RF rail's. Only the benches that
judge the macro as a whole simulate both rails: wake and wake_syn run with the other rail
enabled at 5 mA, iq and iq_syn hold the other rail down, and pd_current has both rails down.
The figures below come from the sign-off run on 356e7a6 (extracted).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - row
     - limit
     - tt
     - slow
     - fast
   * - syn_function_tt / syn_function: \|VOUT_SYN - 1.2 V\| after wake, 1 mA (mV)
     - <= 12 / 36
     - 2.24
     - 10.7
     - 10.1
   * - syn_regulation: worst over 0-70 C, 1.6-1.95 V, 0-5 mA (mV)
     - <= 36
     - 7.41
     - 13.5
     - 10.5
   * - syn_trim_residual_mc: worst of 20 samples (mV)
     - <= 12
     - 7.33
     - 11.2
     - 6.03
   * - syn_phase_margin, 0.1-5 mA (deg)
     - >= 45
     - 76.3
     - 79.8
     - 71.3
   * - syn_psrr_100k (dB)
     - >= 24
     - 36.2
     - 36.2
     - 35.8
   * - syn_wake_settle (us)
     - <= 5
     - 1.25
     - 1.83
     - 0.84
   * - syn_quiescent_current, RF rail down (uA)
     - <= 80
     - 63.7
     - 
     - 
   * - syn_noise, 100 Hz-1 MHz (uVrms)
     - <= 150
     - 106.5
     - 
     - 
   * - model_match_syn: \|model - transistors\| over 16 codes, 27 C, 1 mA (mV)
     - <= 4
     - 0.048
     - 0.022
     - 0.083

Without mismatch the two rails are the same circuit under the same conditions, so the nominal
figures equal the RF rail's in section 4. The mismatch figures differ: the synthesizer's rail's
worst trimmed sample is 11.2 mV at slow (sample 11), against 6.19 mV for the RF rail, both within
the 12 mV row. syn_quiescent_current and syn_noise are set at tt only. The model_match_syn
figures come from bench model_syn (signoff sim at each corner on 4e6d895, model against the
extracted layout of every block, section 12).

The supply current of the macro in each state is listed below (benches iq and iq_syn, no load,
code 8). With both rails enabled the macro draws more than the specification's 80 uA, which
the quiescent-current rows set for one rail with the other down. A system that needs both rails
at once must budget the both-on current.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - state
     - tt
     - slow
     - fast
   * - both rails down, EN and EN_SYN low (row pd_current at tt)
     - 0.740 nA
     - 0.091 nA
     - 15.5 nA
   * - one rail enabled, the other down (rows quiescent_current, syn_quiescent_current at tt)
     - 63.7 uA
     - 51.6 uA
     - 80.9 uA
   * - both rails enabled (iq_both_ua)
     - 127.4 uA
     - 103.2 uA
     - 161.7 uA

Isolation is measured by bench isolation. VDD and VSS each reach the macro through 1 Ohm and
1 nH (each inductor damped by 100 Ohm in parallel, which acts above 16 GHz only). The source is
raised to at least 1.62 V, so the pins stay at or above 1.6 V with 10 mA drawn. Both rails are
trimmed and carry 1 mA standing, and the victim rail is read against the macro's VSS pin. The
RF rail is the aggressor for a 0 -> 5 mA load step in 100 ns and back, for EN falling and
rising with 1 ns edges, and for trim steps to code 0, from 0 to 15 and from 15 to 0. The
synthesizer's rail is the aggressor for the same load step. Each figure below is the largest
move of the victim over 15 us windows after each edge, against the mean of the microsecond
before it. The rows allow 2 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - row (victim, aggressor's event)
     - limit
     - tt
     - slow
     - fast
   * - isolation_rf_load: VOUT_SYN, RF load step (mV)
     - <= 2
     - 1.33
     - 1.55
     - 1.13
   * - isolation_syn_load: VOUT, synthesizer's load step (mV)
     - <= 2
     - 1.33
     - 1.58
     - 1.13
   * - isolation_rf_enable: VOUT_SYN, EN edges (mV)
     - <= 2
     - 0.88
     - 0.92
     - 0.83
   * - isolation_rf_trim: VOUT_SYN, RF trim steps (mV)
     - <= 2
     - 0.021
     - 0.015
     - 0.026

The load step reaches the victim through the shared supply. It lowers the supply across the
macro by 10 mV (5 mA through 2 Ohm), and the victim passes about 15% of that, because the step's
edge lies near the loop's unity-gain frequency, where supply rejection is low.

16. Supply edges and EN pulses
==============================

Bench supply_step moves VDD from 1.6 to 1.95 V and back with 100 ns and 1 us edges, at 0 and
5 mA and the trimmed code. The largest distance of VOUT from 1.2 V over each record, static
error included, is listed below (sign-off run on 356e7a6, extracted). The 36 mV window holds
for supply slews up to 0.35 V/us (1 us edges, project row line_transient_1us). Edges of 100 ns
(3.5 V/us) move VOUT outside the window for about a microsecond.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - edges, load
     - tt
     - slow
     - fast
   * - 1 us edges, 0 mA: peak move up / down; \|VOUT - 1.2 V\| worst
     - +8.5 / -9.0 mV; 6.5 mV
     - +8.8 / -9.6 mV; 15.6 mV
     - +8.3 / -8.6 mV; 13.1 mV
   * - 1 us edges, 5 mA
     - +8.7 / -9.4 mV; 7.1 mV
     - +9.1 / -10.2 mV; 16.6 mV
     - +8.5 / -9.0 mV; 14.3 mV
   * - 100 ns edges, 0 mA
     - +49.1 / -38.5 mV; 47.1 mV
     - +53.4 / -37.9 mV; 43.9 mV
     - +44.9 / -38.6 mV; 43.2 mV
   * - 100 ns edges, 5 mA
     - +40.8 / -52.3 mV; 50.0 mV
     - +44.4 / -59.8 mV; 66.2 mV
     - +36.8 / -45.7 mV; 51.0 mV

Bench glitch pulls EN low once for each width of 2, 3, 4, 5, 6, 8, 10, 20 and 50 ns, 15 us
apart, at code 8 and 1 mA. Every one of these pulses powers the rail down: the pass gate is
pulled to VDD and VOUT falls to 0.2-0.45 V before the loop takes it back. The bias restarts
after every width, because its start-up keeps a weak pull-up on KICK while enabled
(notes/bias-glitch.md). The longest time from the end of a pulse until VOUT is back within 1%
of its level before the pulse is 1.06 us at tt, 1.77 us at slow and 0.59 us at fast (project
row glitch_recovery, 5 us). The minimum EN low time is therefore 2 ns, the shortest pulse run;
shorter pulses were not simulated. A low pulse of any length costs a full wake, so a system
that must keep the rail up must hold EN free of glitches. The register trimreg drives EN from a
flip-flop.

17. Open items
==============

The items below are open, each with its figure and reason. They are also listed in
signoff/pending, which CI prints. The figures of rows come from the sign-off run on 6ef2ef6
(extracted). The crossings were run on the schematic with the cells as at commit b0897e6
(notes/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - figure and reason
   * - crossings_sf_fs
     - At the kit's sf and fs sections (27 C, 1.8 V, schematic) the reference cannot be trimmed: untrimmed +129.0 / -175.3 mV and trim residual 48.0 / 129.2 mV at VOUT. A body-effect trim of this stack cannot span the 340 mV needed (notes/crossings.md).
   * - ladder_leakage_ratio
     - The ladder carries 55x the current that leaks into the selected tap at ff, 70 C, 1.95 V, against the plan's 100x. Codes stay monotonic at every corner and sample.
   * - trim_step
     - The largest step under mismatch is 19.7 mV at VOUT against the plan's 15 mV (bench trim, 20 samples a corner). The 12 mV residual row holds at 5.93 mV.
   * - pwell_junction
     - M2's p-well to deep n-well junction is a capacitance only in both netlists (38.6 fF extracted at 0.12 fF/um2), and its few fA of leakage are not simulated.
   * - sf_operating_point
     - At the kit's sf section one code of the command benches' trim search (code 1, 1 mA) has an operating point that neither gmin nor source stepping reaches, and the benches refuse the transient op that follows. Newton swings by +-38 uV about the true point on M2's p-well, whose current is rough at the femtoampere level (notes/crossings.md, section 6.4).
   * - ref_settle
     - Out of reach in the specified cell (the row carries out_of_reach with three records, notes/ref-settle/). With the settling assist the reference settles in 0.60 s at slow (PW after power-on at code 8), 30.6 ms at tt and 4.74 ms at fast (bench ref_start, sign-off run on d4c36bd), against 10 ms and down from 33.8 s at slow without the assist. Ideal followers copying the selected tap onto PW and the core onto VREF would still need 0.69 s at slow, because the ladder's taps carry femtoamperes.
   * - ref_settle_mc
     - Out of reach for the reason of ref_settle. Over five fixed-seed samples at slow two samples settle in 0.46 and 0.66 s after power-on, and three are not back within 1% by the end of their 3.5 s runs (sign-off run on d4c36bd).
   * - ready_not_early_mc, ready_not_late_mc
     - Over five fixed-seed samples at slow the ratio of ready time to settling time spans 0.22 to 2.12 (sign-off run on d4c36bd). The core timer's tick spreads from 45 to 92 ms against 65 ms without mismatch, and in three samples PW is a few millivolts outside its band when the follower lets go (notes/settling-assist-follower.md).
   * - assist_codes_13_14
     - After a write to codes 13 and 14 the assist leaves PW to the tree, whose taps there settle in seconds at slow, while ready follows the plain counts. No bench event runs these codes.
   * - junction_reverse_bias
     - Junctions of the reference core other than M2's body are forward-biased by the tree's channel charge on full-scale trim steps and at power-on: least -465.5 / -465.1 / -467.6 mV at tt / slow / fast (bench vref_body, extracted cell). The best cut found on the schematic still leaves -55 to -325 mV on trim steps (notes/vref-junction-margins.md). The assist leaves this unchanged, since the code changes while its cut is still closed.
