=================================
orrtrimwake design review table
=================================

1. Findings of the plan review
==============================

Each finding of the plan review is listed below with the fix in the design and the run or test
that covers it. Bench names are those of signoff/orrtrimwake.toml and signoff/vref.toml. "Sign-off
run" means ``signoff run`` on both configurations, as CI calls it. Figures quoted without another
source come from the sign-off run on commit 1236696, with the reference core extracted from its
layout and the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - One native device at W = 0.42 um gives sigma(VOUT) of 45-75 mV, beyond the trim range.
     - high
     - M1 is a chain of 72 repeated nfet_03v3_nvt (w=2 l=0.9) with every gate at VREF. M2 and M3
       are sized so the stack sits at its zero-TC level (0.670 V).
     - Bench trim at tt, slow and fast with 20 mismatch samples (rows trim_residual_mc,
       untrimmed_error): every sample trimmed within 6.89 mV, untrimmed -74.2 to +72.3 mV.
       notes/first-measurement.md.
   * - R2
     - Tap k = code made code 0 the highest output.
     - high
     - The tree selects tap k = 15 - code.
     - Bench trim prints vout_c0 to vout_c15 and monotonic at every corner and sample (60 of
       60 monotonic). tests/test_trim.py. Bench model (row model_match), whose model selects
       tap k = 15 - code: within 0.084 mV of the transistors at all 16 codes and three corners.
       tests/test_ldo_model.py checks that the model's VOUT rises with the code.
   * - R3
     - Off tree switches leak into a picoampere ladder and break monotonicity at fast.
     - high
     - Thick-oxide tree switches (nfet_g5v0d10v5 and pfet_g5v0d10v5, 0.42/4), whose off
       leakage at ff, 70 C is a tenth of the thin 0.42/4 NMOS. The tree's PMOS wells sit on
       VREF.
     - Bench trim at fast (monotonic at every sample). Bench regulation at fast. The ladder
       carries 55x the current leaking into the selected tap at ff, 70 C, against the plan's
       100x, listed in signoff/pending as ladder_leakage_ratio.
   * - R4
     - GATE cannot rise close enough to VDD at no load, fast.
     - high
     - Un-cascoded PMOS load in the amplifier. Pass device L = 0.19 um (0.18 um until the
       power-down leakage at fast was cut, notes/pd-leakage.md).
     - Bench regulation at fast, 0 mA (err_0ma_mv). Bench stability prints pm_0ma_deg
       (50.3 degrees worst).
   * - R5
     - The amplifier input's gate charge kicks VREF on enable.
     - high
     - Input n-well on VDD, a W=0.6 dummy on VREF switched by ENBI, a fast sink bias and a
       delayed tail so the input never enters triode. The wake bench takes its final value from
       an operating point with EN high.
     - Bench wake (vref_kick_mv -0.35 to +0.17 mV), rows function_tt, function and
       wake_settle.
       notes/ea-third-cut.md.
   * - R6
     - The slew budget left out the pass gate's travel and Cc's swing.
     - high
     - Cc goes to the cascode node. The 8 uA tail pulls GATE down at wake.
     - Bench wake at slow (row wake_settle, 1.67 us).
   * - R7
     - PSRR under 24 dB with Cc from VOUT to GATE.
     - high
     - Cc into the folded cascode node, 0.3 pF from GATE to VOUT for damping, a feed-forward MIM
       across the divider's upper resistor.
     - Bench psrr (row psrr_100k, 34.97 dB worst). Bench stability (row phase_margin, 78.7
       degrees worst). The planted fault cc_to_gate (Cc returned to GATE) fails psrr_100k.
   * - R8
     - ready rose while the reference was still settling.
     - high
     - trimreg holds ready low for REF_SETTLE_CYCLES = 1572864 (48.0 s at 32.768 kHz; since
       R20 replaced by the assist's two timers) after reset release and after every trim change, against the longest settling of bench
       ref_start at slow over five mismatch samples, 36.5 s (mean 34.3 s, spread 2.1 s).
     - Bench trimreg_sim (row logic_bench): its model of the macro uses the slow settling times,
       and a failure is counted whenever ready is 1 while the modelled rail is outside 1%. The
       sequences "trim change while ready" (7 down, 4 up), "writes during settling" and the 300
       random operations (seed 20117) passed, with 5.9 s of least margin. The planted fault
       ready_kept_on_trim fails logic_bench with 135 failures.
   * - R9
     - A deep n-well on VDD lifted M2's p-well above its source on a supply step.
     - high
     - The deep n-well and its ring sit on VREF. The body hold capacitor goes from PW to VSS.
     - Bench vref_body (row body_reverse_bias), supply steps in both directions at codes 0 and
       15, on the extracted cell: least margin 18.3 mV at slow. The planted fault no_deep_nwell
       (deep n-well left out) fails LVS.

2. Cases of the second plan review
==================================

The second review worked three cases through the plan by reading. Each is listed with what a
run showed and where the design or the open list now holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - A trim search that steps codes with alterparam and reset draws a new die at each code, so
       the mismatch trim row passes on dies that cannot be trimmed.
     - high
     - ngspice-45 kept the draw across reset in a one-device run (notes/trim-search-one-draw.md).
       The benches step the TRIM sources with alter, read code 8 again after code 15 and fail on
       a change of more than 10 uV. A second run of a bench uses the same netlist and rereads
       the trimmed code.
     - Benches trim, regulation, wake, stability, psrr, noise and supply_step (benches/ldo.py).
       tests/test_ldo.py.
   * - 2
     - After power-on, ready rises while VREF is still charging, since five time constants of
       the stack are far shorter than the charge from 0 V through the chain.
     - high
     - REF_SETTLE_CYCLES covers the longest settling at slow that bench ref_start prints:
       power-on from VREF = 0 (11.7 s, PW 34.1 s; PW up to 36.5 s over five mismatch samples)
       and full-scale trim steps both ways (1.61 s, PW 5.77 s; PW up to 7.19 s), PW included.
     - Bench trimreg_sim (row logic_bench): the power-on sequence from reset, with the rail
       model settled only 36.5 s after power-on, and resets asserted during the settling (13
       cases). Bench ref_start (row ref_startup) gives the times.
   * - 3
     - ready can be high while en = 0, after reset or after a disable.
     - high
     - ready is 0 whenever en = 0 and drops on the same clock edge as en.
     - Bench trimreg_sim (rows logic_bench and logic_reset): its reference model is compared
       with trimreg's outputs at every edge, through the reset test (no unknown output after
       reset, from time 0 and in every state) and the sequences that toggle en during settling,
       with 11 resets taken while en was low.

3. Review of the first landed circuit
=====================================

One reviewer read the landed netlists and benches and ran one bench at slow. Each finding is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R10
     - Power-on at slow, code 8, VDD 0 -> 1.6 V in 10 us from every node at 0: M2's drain
       junction 0.26 V forward at 10 us, PW up to 87 mV above VMID between 12 ms and 0.79 s.
     - high
     - The tree's PMOS are thick oxide with wells on VREF, the tree's NMOS are thick oxide, the
       body hold capacitor goes from PW to VSS, and a kick dummy on VMID (gate at VDD) gives
       M2's source more channel charge than the four on switches give PW
       (notes/vref-junctions.md).
     - Bench vref_body (row body_reverse_bias), power-on ramps at codes 0 and 15: least margin
       0.80 mV at slow, read from 1 us into the ramp. Bench ref_start (row ref_startup) prints
       VREF's and PW's settling times, 11.7 s and 34.1 s at slow.
   * - R11
     - A falling supply step, 1.95 -> 1.6 V in 1 us at code 0, slow: VMID - PW went to
       -27.5 mV. The same off PMOS set VREF's line sensitivity at slow (-3.98 %/V).
     - high
     - The off tree PMOS carried gate-induced drain leakage from their wells on VMID into the
       taps and coupled their gate swing into VMID. pfet_g5v0d10v5 leaks 0.05 fA whatever its
       gate, and its well sits on VREF. Both halves of every switch stay.
     - Bench vref_body (row body_reverse_bias), both step directions, codes 0 and 15, three
       corners. Bench regulation at slow, 1.95 V (24.7 mV before the fix, 13.5 mV worst after).
   * - R12
     - The no-load loop has about 25 degrees of phase margin.
     - medium
     - The divider is nine w=2 l=27 units (41 kOhm), so its 29 uA bleed keeps the pass device
       in the range where the loop has margin. Quiescent current rose from 36.0 to 59.1 uA at tt
       (notes/no-load-margin.md). No row is locked on it.
     - Bench stability prints pm_0ma_deg at every corner (56.3, 62.1 and 50.3 degrees at tt,
       slow and fast), with a 5 -> 0 mA load release (peak 138 mV, back within 1% in 1.2 us).
   * - R13
     - The bias start-up bench drove a stale load, one 4/2 PMOS on IB.
     - medium
     - IB is loaded by the ea cell itself.
     - Bench bias_start (row bias_startup), started at every corner.
   * - R14
     - The small-signal and step benches ran at code 8, untrimmed.
     - medium
     - stability, psrr, noise and supply_step take their corner's trimmed code from their own
       trim search, as the command benches do.
     - Benches stability, psrr, noise, supply_step (rows phase_margin, psrr_100k, noise).

4. Third review of the drawn, modelled and hardened macro
=========================================================

The third review read the cells, benches, model, logic and notes of the macro at 95d7781 and ran
the reference cell's extraction at slow in scratch decks. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R15
     - Full-scale trim steps and power-on forward-bias junctions of the reference cell other
       than M2's body: at slow tap3 falls to -465 mV on code 0 -> 15, and the taps rise up to
       387 mV above the tree's PMOS wells at power-on.
     - high
     - Not fixed. Bench vref_body now prints the least reverse margin of every junction of the
       cell, and project row junction_reverse_bias holds it at >= 0 mV. The best cut tried on the
       schematic (switches 0.42/2, opposite-phase dummies, a MIM on each tree node) brings the
       supply steps and power-on to within 6 mV but leaves the trim steps 55 to 325 mV forward,
       because PW's hold charge can only come through the newly selected tap
       (notes/vref-junction-margins.md).
     - Bench vref_body (row junction_reverse_bias, missed and open in signoff/pending: -465.6,
       -465.1 and -466.6 mV at tt, slow and fast, extracted cell).
   * - R16
     - ready waits 40 s after every reset and trim write, and some mismatch samples at slow
       settle later than that.
     - high
     - REF_SETTLE_CYCLES (until R20, which replaced it by the assist's timers) was 1572864 (48.0 s), above the longest of five mismatch samples at
       slow (36.5 s) by 6.5 times their spread. A settling assist that brings this to
       milliseconds is not built: three attempts with followers on VREF and PW forward-biased
       M2 at power-on or left the taps unsettled (notes/settling-assist.md).
     - Bench ref_start prints every settling time (project rows ref_settle and ref_settle_mc,
       both missed and open in signoff/pending: 34.1 s nominal and 31.2 to 36.5 s over the
       samples at slow). Bench trimreg_sim (row logic_bench) with the longest sample times.
   * - R17
     - The power-on figure of body_reverse_bias was set by the bench's window at 1 us.
     - medium
     - The power-on part of least_margin_mv counts from the ramp's end, and the ramp from 1 us
       is printed as least_ramp_mv and enters only if it goes negative.
     - Bench vref_body (row body_reverse_bias): 6.20, 4.63 and 10.27 mV at tt, slow and fast
       on the extracted cell, in a run of the bench outside the sign-off.
   * - R18
     - Power-down current at fast, 70 C, 1.95 V was 130 nA, mostly enbuf and pass-device
       leakage.
     - medium
     - The ENI pull-up is 2/0.5 in place of 4/0.15 and the pass device 620/0.19 in place of
       500/0.18 (notes/pd-leakage.md).
     - Bench iq at every corner (stretch project row pd_current_corners, aim 20 nA): 0.045,
       0.365 and 7.35 nA at slow, tt and fast in the sign-off run on 1236696.
   * - R19
     - At sf the psrr bench's trim search stops, since the first operating point needs a
       transient op.
     - medium
     - The failure is numerical: the reference's ladder taps sit on a few pS at sf, and with
       the default pivot threshold the round-off on them kept code 3 from converging; no node
       has two states, and no nodeset helped. The trim search and the trimmed start now set
       option pivrel=1 (full partial pivoting); gmin, abstol, reltol and itl are unchanged. At
       sf the psrr bench gives 35.23 dB at code 0, and a 40-80 s transient op agrees with every
       operating point within 0.1 mV.
     - notes/crossings.md, run once outside CI.

5. Every block drawn
====================

The changes made when the six other blocks were drawn and their extractions returned to every
bench are listed below, each with the run or test that covers it. Every figure comes from the
sign-off run on 6ef2ef6 (``make signoff``, every configuration, every block extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - #
     - item
     - change
     - covered by
   * - D1
     - Output noise 155.5 uVrms at tt against the 150 uVrms stretch row.
     - The cascode bias's noise moved the fold node that carries Cc. A 2.05 pF twin of Cc on
       the other fold node returns the same current through the load mirror, which cancels it
       (notes/loop-noise.md).
     - Row noise: 106.5 uVrms at tt. Phase margin at 0 mA 46.4 degrees at fast (aim 45).
   * - D2
     - One layout module for the kit's rules and device shapes.
     - layout/kit.py holds the rules, MOS strips, taps, vias, the res_high_po resistor and the
       MIM unit; layout/vref.py kept only its placement and wiring and drew the same shapes.
     - The GDS of vref compared shape by shape before and after the move (scratch check, not
       in CI); signoff/vref.toml passes drc and lvs.
   * - D3
     - Six blocks drawn, each with its own configuration and row.
     - cref, enbuf, bias, ea, passfet and fbdiv, one script each. Sizes changed only where
       Magic cannot draw them (resistor widths) or where a drawn figure moved (D5).
     - SIGNOFF PASS of signoff/cref.toml, enbuf.toml, bias.toml, ea.toml, passfet.toml and
       fbdiv.toml: drc, lvs, pex and the block's row at three corners.
   * - D4
     - Every row met again with every block extracted.
     - Each drawn block has its layout key in signoff/orrtrimwake.toml, and the top level keeps
       only the wire loads between the blocks. The command benches run on KLU, because Sparse
       lost one code of two trim searches at slow (notes/loop-benches-trimmed.md).
     - Every row of signoff/orrtrimwake.toml is met but the open ones (ref_settle,
       ref_settle_mc, syn_*), as before.
   * - D5
     - Figures that moved once drawn.
     - cref units 31 um (20.9 pF at the low-cap corner); pass device W=660 for its drive with
       the drawn source and drain resistance; divider units 34 um for 45 degrees at 0 mA; kick
       dummy W=0.8 for the enable kick within 0.5 mV; bias resistor in three segments in both
       netlists (notes/cref-layout.md, passfet-layout.md, fbdiv-layout.md, ea-layout.md,
       bias-layout.md).
     - Rows hold_capacitance (20.9 pF), full_load_drive (459 mV), output_current (1.58 uA at
       slow); stability bench at 0 mA; wake bench vref_kick_mv (-0.47 mV at fast).
   * - D6
     - A planted layout fault in a new block; the faults before it still caught.
     - divider_open_join leaves a join of the divider's upper resistor out of the drawing.
       cc_to_gate and divider_unit_shorted now change the drawing and the schematic alike, so
       LVS matches and the row catches them.
     - divider_open_join fails lvs of fbdiv; cc_to_gate fails psrr_100k (21.4 dB at slow);
       divider_unit_shorted fails trim_residual (108 mV at fast); ready_kept_on_trim fails
       logic_bench; no_deep_nwell fails lvs of vref.

6. Fourth review: the synthesizer's rail and the reference's settling bound
============================================================================

The findings of the fourth review are listed below with the fix in the design and the run or
test that covers it. Figures without another source come from the sign-off run on 356e7a6
(``make signoff``, every configuration, every block extracted).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R19
     - At sf the trim search of the command benches still meets an operating point that needs a
       transient op (code 1 at 1 mA, with every block extracted).
     - medium
     - Not mended. Newton swings by +-38 uV about the true point on M2's p-well, whose current
       is rough at the femtoampere level. A nodeset from the true point, extra conductance on
       every node and a femtoampere sink on PW each moved the failure to another code; no
       solver setting was loosened (notes/crossings.md, section 6.4).
     - Run once outside CI and recorded in notes/crossings.md; listed as sf_operating_point in
       signoff/pending.
   * - R20
     - ref_settle (10 ms) is out of reach in the specified cell at slow.
     - high
     - ref_settle and ref_settle_mc carry out_of_reach with three records
       (notes/ref-settle/attempt-1.md to attempt-3.md, the last with the 0.69 s bound of ideal
       followers) and stay on the open list with their figures. A settling assist beside the
       core (cell refassist) cuts the tap tree from PW and drives PW from a follower of the
       selected tap; two timers in it (a replica of the chain, a copy of the ladder's leakage)
       replace trimreg's fixed 48 s count, and ready follows them
       (notes/settling-assist-follower.md).
     - Bench ref_start: 33.8 s at slow (PW after power-on at code 8) before the assist, 0.60 s
       with it (row ref_power_on, at most 3.4 s; sign-off run on d4c36bd). Rows ready_not_early
       and ready_not_late (ready 1.14 to 1.76 times the settling time at every corner); their
       mismatch rows at slow are open. Planted fault assist_drive_tied_off fails
       ref_power_on.
   * - R21
     - Supply edges of 100 ns move VOUT outside the 36 mV window.
     - medium
     - supply_step runs both directions with 100 ns and 1 us edges at 0 and 5 mA. The project
       row line_transient_1us holds \|VOUT - 1.2 V\| within 36 mV through 1 us edges. The
       datasheet states the supply slew (0.35 V/us) under which the window holds, and the
       100 ns figures.
     - Row line_transient_1us: 16.6 mV worst (slow, 5 mA). 100 ns edges: +53.4 / -59.8 mV at
       slow, outside the window, as stated in the datasheet.
   * - R22
     - An EN low pulse of a few ns can leave the bias in its zero-current state.
     - high
     - Bench glitch runs pulses of 2 to 50 ns. At slow, pulses of 4 to 10 ns left VOUT low for
       over 10 us, because xoffn stopped the core before xreset had lifted KICK. The bias cell
       now keeps a weak pull-up on KICK while enabled (two 0.42/20 um PMOS in series), so the
       kick fires whenever the core has stopped (notes/bias-glitch.md). The datasheet states
       the behaviour for short pulses.
     - Project row glitch_recovery: 1.77 us worst (slow, 3 ns pulse) against 5 us. Row
       output_current unchanged (2.02 / 1.58 / 2.75 uA).
   * - R23
     - EN and TRIM land on gates with no diffusion on the net (antenna).
     - medium
     - The assembled macro puts the kit's n+ diode (sky130_fd_pr__diode_pw2nd_05v5,
       0.8 x 0.8 um) beside every input pin, EN, TRIM0..TRIM3, EN_SYN and TRIM_SYN0..TRIM_SYN3,
       in the drawing and in top/orrtrimwake.spice. The ratio is worked by hand from the kit's
       LEF rule: the limit rises from 400 to 2856, and 300 um of chip routing on met3 gives 2133
       on EN and 571 on a TRIM pin (notes/antenna-ratio.md). No antenna check was run.
     - LVS of signoff/macro.toml, run on e03df43: 472 devices matched, the ten diodes among
       them.
   * - R24
     - Block benches load their block with stand-ins.
     - low
     - enbuf_delay loads ENBI with the amplifier's W=0.8 kick dummy and the bias cell's KICK
       pull-up gates, bias_current sinks IB from a copy of the amplifier's xpb, and bias_start
       has EN follow VDD in its ramp run.
     - Rows enable_delay (1.90 ns at slow), output_current (1.58 uA at slow) and bias_startup.
   * - R25
     - A two-rail top level doubles every bench's run time.
     - medium
     - top/rail.spice holds one rail. trim, regulation, stability, psrr, noise, model,
       ref_start, supply_step, glitch and their _syn twins instantiate one rail; only wake,
       wake_syn, iq, iq_syn, enable_split and isolation simulate both. A synthesizer's-rail
       mismatch sample of a one-rail bench takes seed + 1000, so its draws differ from the RF
       rail's.
     - CI prints its wall time.
   * - R26
     - Both rails enabled draw 126.8 uA, over the 80 uA row.
     - medium
     - iq and iq_syn hold the other rail down for their rows and print the both-on current
       as iq_both_ua; pd_current has both rails down. Halving each rail's current is later
       work.
     - Benches iq and iq_syn: 63.7 uA a rail and 127.4 uA both on at tt.
   * - R27
     - The top level held the wire loads as ideal capacitors.
     - medium
     - The loads are the bench-only subcircuit wire_loads (benches/wire_loads.spice), hung on
       each rail's inner nets; top/orrtrimwake.spice and top/rail.spice hold blocks only.
     - Every bench of signoff/orrtrimwake.toml. LVS of the assembled macro (signoff/macro.toml,
       run on e03df43) matches top/orrtrimwake.spice, which holds the two rails and the antenna
       diodes only; rows macro_wake and macro_wake_syn simulate the assembled extraction,
       1.27 us each at tt. The wire loads are now read from that extraction
       (benches/wire_loads.spice).
   * - R28
     - Isolation cases fed VDD only and measured against an unstated ground.
     - medium
     - Bench isolation: VDD and VSS each through 1 Ohm and 1 nH, the source at least 1.62 V so
       the pins stay at or above 1.6 V at 10 mA, both rails trimmed at 1 mA standing, the
       macro's VSS pin as the simulator's ground. Project rows of at most 2 mV peak for the RF
       rail's load step, enable edges and trim steps and for the synthesizer's load step.
     - Rows isolation_rf_load 1.55 mV, isolation_syn_load 1.58 mV, isolation_rf_enable
       0.92 mV and isolation_rf_trim 0.026 mV (fast), the others worst at slow.
