==========================================
orrtrimwake, capless 1.2 V, 5 mA LDO macro
==========================================

1. Design
=========

orrtrimwake is a capless low-dropout regulator macro in SKY130 for the RF supply of a low-power
radio. It delivers 1.2 V at 0 to 5 mA from a 1.6 to 1.95 V supply over 0 to 70 C, with 100 pF
on its output. A picowatt reference stays on while the rest of the macro is powered down, so
the rail is back within 1% at most 5 us after EN rises. An always-on register, trimreg, holds
the enable and the trim code and tells the system when the rail is usable.

The reference is a three-transistor threshold-difference cell. A chain of 72 native NMOS
(nfet_03v3_nvt, w=2 l=0.9) with every gate at VREF acts as one long native at zero
gate-source voltage and sets about 0.4 nA through a stack of two diode-connected nfet_01v8. The
upper device M2 sits in its own p-well over a deep n-well that is tied to VREF. Its body (PW) is
taken from a ladder of sixteen diode-connected PMOS between ground and the stack's middle node
(VMID), through a 4-bit transmission-gate tree of thick-oxide switches driven by local inverters
on the TRIM pins. The tree selects tap k = 15 - code, so a higher code biases M2's body further
back and raises VREF, and M2's body never rises above its source. A 22 pF MIM (cref) holds
VREF, and a 3.2 pF MIM holds PW to ground.

When EN is high, a beta-multiplier bias feeds a PMOS-input folded-cascode error amplifier that
drives a pfet_01v8 pass device (w=620 l=0.19, nf=62). A res_high_po divider of nine equal units
(41 kOhm, R1/R2 = 4/5) closes the loop, and its 29 uA bleed keeps the loop stable at no load.
The amplifier is compensated into its cascode node, so the pass gate follows the supply. In
power-down the bias and the amplifier draw no current, the pass gate is pulled to VDD and the
output to ground.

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

   clk, rst_n, wr, wdata[4:0] -->[trimreg]--> EN, TRIM[3:0], ready

Every figure below names its run and its source. "Extracted reference" means the whole
circuit with the reference core (cell vref) simulated from the C-only extraction of its drawn
layout and the other blocks as schematic, with junction areas and estimated wire loads.
"Model" means model/ldo_model.py with parameters from block simulations. Unless stated
otherwise, the figures come from the sign-off run on commit 1236696 (``signoff run
signoff/orrtrimwake.toml`` in a clean clone). That run ended in SIGNOFF OPEN, and every item it
failed is on the open list (section 15). signoff/vref.toml was not part of it, so the rows
body_reverse_bias and junction_reverse_bias, the bench vref_body and the drawn cell's DRC and
LVS are quoted from the CI run on commit 416480c, which ran both configurations on the same
reference core and ended in SIGNOFF OPEN with every failing item on the open list.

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
     - high enables the regulator; low powers it down, and the reference stays on
   * - TRIM0..TRIM3
     - input
     - static trim code, binary; code 0 gives the lowest VOUT, 15 the highest, 8 is the reset code
   * - VOUT
     - output
     - 1.2 V rail, 0 to 5 mA, 100 pF load

The register trimreg (logic/trimreg.sv) drives EN and TRIM from the always-on clock domain. Its
ports are listed below.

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
   * - wdata[4:0]
     - input
     - {en, trim[3:0]}
   * - en
     - output
     - to the macro's EN pin; 0 after reset
   * - trim[3:0]
     - output
     - to TRIM3..TRIM0; 8 after reset
   * - ready
     - output
     - the rail is usable; see section 13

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
"Typical" is the tt corner without mismatch. The rows of the synthesizer's rail (syn_*) are
left out, because that rail is not built yet and has no bench (section 15). Benches that act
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
     - 2.25
     -
     - extracted reference
   * - function: the same at every corner (mV)
     - <= 36
     - 2.25
     - 2.25
     - 10.7 (slow)
     - extracted reference
   * - regulation: \|VOUT - 1.2 V\| at 0-70 C, 1.6-1.95 V, 0/1/5 mA after trim (mV)
     - <= 36
     - 0.46
     - 7.43
     - 13.5 (slow, 70 C, 1.95 V, 0 mA)
     - extracted reference
   * - trim_residual: best code at 27 C (mV)
     - <= 12
     - 0.34
     - 2.25
     - 2.25 (tt)
     - extracted reference
   * - trim_residual_mc: best code, 20 samples a corner (mV)
     - <= 12
     - 0.16
     -
     - 6.89 (fast)
     - extracted reference
   * - untrimmed_error at code 8, 27 C, 20 samples (mV, printed)
     - none
     - 1.65
     - 7.18
     - 74.2 (slow)
     - extracted reference
   * - phase_margin, 0.1-5 mA (deg)
     - >= 45
     - 78.7 (fast, 0.1 mA)
     - 84.0
     - 87.7
     - extracted reference
   * - psrr_100k at 1 mA (dB)
     - >= 24
     - 35.0 (slow)
     - 35.4
     - 35.4
     - extracted reference
   * - wake_settle to 1% after the EN edge, 1 mA (us)
     - <= 5
     - 0.75
     - 1.13
     - 1.67 (slow)
     - extracted reference
   * - pd_current, EN low, tt only (nA)
     - <= 40
     -
     - 0.365
     -
     - extracted reference
   * - quiescent_current, no load, tt only (uA)
     - <= 80
     -
     - 59.1
     -
     - extracted reference
   * - noise, 100 Hz-1 MHz, 1 mA, tt, estimate from .noise (uVrms, stretch)
     - <= 150
     -
     - 155.5 (missed)
     -
     - extracted reference, .noise
   * - bias_startup (1 = started)
     - 1
     - 1
     - 1
     - 1
     - extracted reference
   * - ref_startup (1 = started)
     - 1
     - 1
     - 1
     - 1
     - extracted reference
   * - body_reverse_bias: least of VMID - PW and VREF - PW (mV), extracted cell alone
     - >= 0
     - 4.63 (slow, power-on)
     - 6.20
     - 10.27
     - extracted cell alone, CI run on 416480c
   * - junction_reverse_bias (project row): every junction of the cell (mV)
     - >= 0
     - -466.6 (fast, power-on)
     - -465.6
     - -465.1 (slow)
     - extracted cell alone, CI run on 416480c, missed and open
   * - model_match: \|model - transistors\| over 16 codes, 27 C, 1.8 V, 1 mA (mV)
     - <= 4
     - 0.012
     - 0.050
     - 0.084 (fast)
     - model against extracted reference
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
     - 4.995 (fast)
     -
     - routed trimreg
   * - flow_hold_slack, slow and fast Liberty, 5% derate (ns)
     - >= 0
     -
     - 0.114 (fast)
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
     - 0.0004
     - 0.0007
     - 0.032 (slow)
     - extracted reference
   * - pd_current_corners (project row, stretch): power-down current at every corner, EN low, code 8 (nA)
     - <= 20
     - 0.045 (slow)
     - 0.365
     - 7.35 (fast)
     - extracted reference
   * - ref_settle (project row): longest settling of VREF and PW after power-on at codes 0, 8 and 15 and both full-scale trim steps, EN low (ms)
     - <= 10
     - 3.81 (fast)
     - 334 (missed)
     - 34083 (slow, missed)
     - extracted reference
   * - ref_settle_mc (project row): ref_settle over five fixed-seed samples at slow (ms)
     - <= 10
     - 31245
     -
     - 36464 (slow, missed)
     - extracted reference

Every figure of the table comes from the sign-off run on 1236696, except body_reverse_bias
and junction_reverse_bias, which come from the CI run on 416480c (signoff/vref.toml). The logic rows come from Icarus
(trimreg_sim) and from the OpenROAD flow (trimreg_flow), which run once and have no process
corner. The setup figure is set by the 5 ns bound on the asynchronous rst_n input, because
register-to-register paths have about 30 us of slack at this clock. The rows ref_settle and
ref_settle_mc are open (section 5 and section 15).

5. Power-on and trim-step settling
==================================

The reference runs on picoamperes, so it settles slowly after power-on and after a trim step.
Bench ref_start holds the whole macro with EN low. It ramps VDD from 0 V in 10 us with every
node at 0, at codes 0, 8 and 15, and then steps the code from 0 to 15 and from 15 to 0 on a
settled reference. VREF counts as settled within 1% of its operating point, and PW within 1% of
VMID. The times are listed below (sign-off run on 1236696, extracted reference).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - event
     - tt, VREF / PW
     - slow, VREF / PW
     - fast, VREF / PW
   * - power-on at code 0
     - 32 ms / 69 ms
     - 1.69 s / 5.85 s
     - 2.8 ms / 3.4 ms
   * - power-on at code 8
     - 0.11 s / 0.33 s
     - 11.7 s / 34.1 s
     - 3.0 ms / 3.8 ms
   * - power-on at code 15
     - 23 ms / 7 us
     - 0.22 s / 8 us
     - 3.7 ms / 6 us
   * - trim step, code 0 -> 15
     - 11 ms / 6 us
     - 0.12 s / 10 us
     - 1.4 ms / 5 us
   * - trim step, code 15 -> 0
     - 22 ms / 51 ms
     - 1.61 s / 5.77 s
     - 1.0 ms / 0.5 ms

At slow, M2's body charges through a tap that carries femtoamperes onto the 3.2 pF hold
capacitor, and VREF moves until PW has settled. Five fixed-seed mismatch samples at slow put
the longest time, PW after power-on at code 8, between 31.2 and 36.5 s, and the step from code
15 to 0 between 5.07 and 7.19 s. These set trimreg's REF_SETTLE_CYCLES (section 13). The
project row ref_settle asks for 10 ms at every corner and is not met: the circuit has no
settling assist yet (notes/settling-assist.md records three attempts). The supply ramp must not
lift PW above VMID or VREF at any time (row body_reverse_bias).

The power-on of VREF, VMID and PW at code 8 is shown below on a logarithmic time axis.

.. image:: power_on.png

6. Trim procedure
=================

The part is trimmed once at 27 C, 1.8 V and 1 mA. VOUT is measured at all sixteen codes with EN
high, and the trim picker (model/trim.py, ``pick_code``) chooses the code whose output is
nearest 1.2 V, the lower code on a tie. The picked code is then written to trimreg with en = 1.
The trim curves of the sign-off run are shown below. The codes are monotonic at every corner and
sample, the range is 132 to 153 mV, and the largest step is 11.3 mV without mismatch and
19.7 mV over the mismatch samples.

.. image:: trim_curves.png

The untrimmed output at code 8 lies from -13.0 to +18.7 mV at tt, -74.2 to -42.1 mV at slow and
+41.3 to +72.3 mV at fast. Over the mismatch samples the picked codes are 6-10 at tt, 13-15 at
slow and 1-3 at fast.

7. Power-down and wake
======================

With EN low only the reference, its inverters and the leakage of the other blocks draw
current, 0.365 nA at tt, 27 C, 1.8 V (row pd_current). The same bench gives 0.045 nA at slow and
7.35 nA at fast (row pd_current_corners, aim 20 nA). At fast most of it is the pass device's off
leakage and the reference's own current (notes/pd-leakage.md splits it by block). The enabled
macro draws 59.1 uA at no load, of which the divider's bleed is 29 uA. On a 1 ns EN edge the
bias starts within 0.09 us at slow, the amplifier pulls the pass gate down, and VOUT settles
within 1% of its final value in 1.13 us at tt and 1.67 us at slow (1 mA). The final value is
the DC operating point with EN high. The reference moves by less than 0.35 mV at the enable
edge (vref_kick_mv of the wake bench). Every figure of this section comes from the sign-off run
on 1236696 (extracted reference).

.. image:: wake.png

8. Stability over load
======================

The loop gain is measured with a Tian probe at the feedback node, at the trimmed code. Phase
margin, unity-gain frequency and gain margin at each load are listed below (sign-off run on
1236696, extracted reference). 0 mA, with the divider's bleed as the only load, is outside the
phase-margin row and is printed under its own name.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - load
     - tt: PM / UGF / GM
     - slow: PM / UGF / GM
     - fast: PM / UGF / GM
   * - 0 mA
     - 56.3 deg / 1.52 MHz / 12.2 dB
     - 62.1 deg / 1.20 MHz / 12.6 dB
     - 50.3 deg / 1.89 MHz / 11.9 dB
   * - 0.1 mA
     - 84.0 deg / 1.69 MHz / 10.6 dB
     - 87.7 deg / 1.27 MHz / 10.7 dB
     - 78.7 deg / 2.22 MHz / 10.8 dB
   * - 0.3 mA
     - 90.1 deg / 1.66 MHz / 10.4 dB
     - 92.1 deg / 1.26 MHz / 10.6 dB
     - 87.0 deg / 2.20 MHz / 10.5 dB
   * - 1 mA
     - 92.6 deg / 1.65 MHz / 12.2 dB
     - 93.9 deg / 1.25 MHz / 12.9 dB
     - 90.6 deg / 2.17 MHz / 11.8 dB
   * - 3 mA
     - 93.3 deg / 1.64 MHz / 15.3 dB
     - 94.5 deg / 1.24 MHz / 16.1 dB
     - 91.7 deg / 2.16 MHz / 14.7 dB
   * - 5 mA
     - 93.5 deg / 1.63 MHz / 16.8 dB
     - 94.5 deg / 1.24 MHz / 17.7 dB
     - 91.9 deg / 2.16 MHz / 16.1 dB

.. image:: loop_gain.png

9. Load step
============

The stability bench releases the load from 5 mA to 0 mA in 100 ns. The output rises by 129 mV
at tt (138 mV at slow, 123 mV at fast) and is back within 1% of its no-load operating point
after 0.93 us (1.20 us at slow, 0.71 us at fast), in the sign-off run on 1236696 (extracted
reference). The rise comes from the pass device's current charging the 100 pF load until the
loop pulls the gate up.

10. Supply rejection
====================

Supply rejection is the ratio of an AC unit on VDD to VOUT at 1 mA and the trimmed code. At
100 kHz it is 35.4 dB at tt, 35.0 dB at slow and 35.2 dB at fast (sign-off run on 1236696,
extracted reference). It falls above the loop's unity-gain frequency and has its least value
near 20 MHz, where the pass gate no longer follows the supply.

.. image:: psrr.png

11. Noise
=========

The integrated output noise from 100 Hz to 1 MHz at 1 mA and tt is 155.5 uVrms, an estimate
from ngspice's .noise with the sparse solver (bench noise, sign-off run on 1236696, extracted
reference). This misses the 150 uVrms stretch row. The model bench of the same run splits it by
block (section 12). The loop without the reference gives 154.9 uVrms, of which the bias cell's
beta multiplier carries most, while the reference after Cref gives 13.3 uVrms and the divider
21.9 uVrms. The spectrum below is the model's record from the parameters of the run on a1de33d.
In it the reference dominates below about 300 Hz, and the loop's flat part near 100 nV/rtHz
above it.

.. image:: noise_spectrum.png

12. Model
=========

The model (model/ldo_model.py) gives the output as

``VOUT = (1 + R1/R2) (VREF(code, T) + VOS(T)) - (I - 1 mA) Rout + (VDD - 1.8 V) / PSRR_dc``

with ``VREF = VGS3 + VGS2(0) + gamma (sqrt(2phiF + VSB) - sqrt(2phiF))`` and
``VSB = VMID (1 - k/16)``, k = 15 - code. The bench ``model`` simulates each block alone at the
corner, with the reference extracted. The reference with Cref gives VREF at every code and VMID
at 0, 27 and 70 C, from which VGS2(0), gamma and 2phiF are fitted. The loop without the
reference, fed from a source at VREF, gives VOS, Rout and its own line sensitivity, and the
divider alone gives R1/R2. Between the three temperatures each term follows its quadratic. The
bench then simulates the whole circuit at all 16 codes and prints the largest difference. The
parameters of the sign-off run on 1236696 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter at 27 C
     - tt
     - slow
     - fast
   * - 1 + R1/R2
     - 1.800
     - 1.800
     - 1.800
   * - VOS (mV)
     - 0.161
     - 0.132
     - 0.203
   * - Rout (mOhm)
     - 47.5
     - 46.8
     - 50.4
   * - line sensitivity 1/PSRR_dc (uV/V)
     - 226
     - 237
     - 188
   * - gamma (V^0.5) / 2phiF (V)
     - 0.320 / 0.50
     - 0.422 / 1.01
     - 0.309 / 0.46
   * - largest fit error of VREF over 0, 27 and 70 C (mV)
     - 0.027
     - 1.38 (70 C)
     - 0.045
   * - largest \|model - transistors\| over 16 codes (mV)
     - 0.050
     - 0.012
     - 0.084

At slow, 70 C the trim steps grow with the code, which the square-root body term cannot follow,
and the fit leaves 1.38 mV at VREF there (notes/model-first-cut.md). Elsewhere the fit holds
within 0.05 mV.

Records too long for CI use the model (``make records``, or ``python3 model/records.py --run
RUN --label NAME`` on a sign-off run folder). The records below were made from the model
parameters of the sign-off run on a1de33d and have not been made again from the run on
1236696. Over 0-70 C at 1.8 V and 1 mA, the trimmed code drifts by -4.9 mV at tt (code 7),
+11.4 mV at slow (code 14) and -9.8 mV at fast (code 2), each inside the plan's +/-18 mV
temperature budget. The bench regulation, on transistors, finds a largest error of 13.5 mV at
slow, 70 C over the same range in the run on 1236696.

.. image:: vout_temperature.png

In the same records the model's trim curves at 27 C span 142.9 mV (tt), 139.5 mV (slow) and
146.0 mV (fast), with largest steps of 11.0, 10.1 and 11.4 mV, monotonic, and pick codes 7, 14
and 2. Its noise from 100 Hz to 1 MHz is 155.5 uVrms at tt, 170.3 uVrms at slow (missing the
stretch figure) and 139.7 uVrms at fast, with the reference spectrum taken at code 8.

13. Control logic
=================

trimreg is an always-on register of 29 flip-flops on the 32.768 kHz clock. A write loads en and
trim. ready is 0 whenever en is 0 and drops on the same clock edge as en. It also drops on the
edge that changes trim and stays low for REF_SETTLE_CYCLES after reset release and after every
trim change, and for WAKE_CYCLES after en rises. A write of the present trim changes nothing.
Its parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - parameter
     - value
     - time
     - source
   * - REF_SETTLE_CYCLES
     - 1572864
     - 48.0 s
     - PW after power-on at code 8 over five fixed-seed samples at slow (bench ref_start, run on 1236696, extracted reference), mean 34.3 s plus 6.5 times their standard deviation of 2.1 s (47.9 s, taken up to 48.0 s). The longest sample is 36.5 s.
   * - WAKE_CYCLES
     - 1
     - 30.5 us
     - at least the 5 us of row wake_settle, against 1.67 us at slow from the wake bench in the run on 1236696

The bench trimreg_sim runs trimreg in Icarus around a behavioural model of the macro. The
model takes the longest times of the five samples at slow (36.5 s after power-on, 7.19 s after
a downward trim step and 0.123 s after an upward one) and 1.65 us after EN, the slow wake of
the run on a1de33d. It counts a failure whenever ready is 1 while the modelled rail is outside
1% of its final value, and whenever an output differs from the contract's reference model on
any edge. In the sign-off run on 1236696 it ran its directed sequences and 300 random
operations (seed 20117), with 349 writes and 1102.9 s of simulated time in all. ready rose 23
times, and the trim was stepped 11 times while ready (7 down, 4 up) and written unchanged 6
times. Resets came in every state (13 during settling, 1 during the wake count, 4 while ready,
11 with en low) and at every position against the clock edge (12 between edges, 3 before, 6 at
and 8 after). It found no failure and no unknown output after reset. The smallest margin of a
ready rise over the modelled rail was 11.5 s for the reference and 28.9 us for the enable,
which also covers the 1.67 us wake of the run on 1236696. The planted fault ready_kept_on_trim
(a trim write that does not restart the count) gave 135 failures in the same run.

trimreg is hardened by the kit's stock OpenROAD flow on sky130hd (flow/trimreg/), with the
ss_100C_1v60 and ff_n40C_1v95 Liberty corners and a 5% derate. In the sign-off run on
1236696 it routes into a die of 3958 um2 with 233 cells, no DRC, antenna, slew or capacitance
violation, and worst slacks of 4.995 ns (setup, fast) and 0.114 ns (hold, fast). The flow's
``make lvs`` fails as installed and is not run, so the hardened logic has no LVS.

.. image:: trimreg_layout.png

14. Layout
==========

The reference core (vref) is drawn by a gdstk script (layout/vref.py, ``make layout``) in a
cell of 75.1 x 75.6 um. M2 and M3 are placed in common centroid with dummies, and the native
chain is split about the same centre. The cell is clean in Magic's DRC and in the kit's
KLayout deck and matches its schematic in netgen LVS (SIGNOFF PASS of signoff/vref.toml in the
sign-off run on a1de33d, with the drawing unchanged since). Its C-only extraction is simulated
in every bench of the whole circuit, and in the run on 1236696 netgen matched that extraction
to the schematic again. The amplifier, bias, pass device, divider, capacitors and enable
buffer are not drawn, and are simulated as schematics with estimated wire loads.

.. image:: vref_layout.png

15. Open items
==============

The items below are open, each with its figure and reason. They are also listed in
signoff/pending, which CI prints. The figures of rows come from the sign-off run on 1236696
(extracted reference). The crossings were run on the schematic with the cells as at commit
b0897e6 (notes/crossings.md).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - figure and reason
   * - noise
     - Stretch row, estimate from .noise, 155.5 uVrms at tt against 150 uVrms. The bias cell's beta multiplier gives most of the loop's noise.
   * - crossings_sf_fs
     - At the kit's sf and fs sections (27 C, 1.8 V, schematic) the reference cannot be trimmed: untrimmed +129.0 / -175.3 mV and trim residual 48.0 / 129.2 mV at VOUT. A body-effect trim of this stack cannot span the 340 mV needed (notes/crossings.md).
   * - ladder_leakage_ratio
     - The ladder carries 55x the current that leaks into the selected tap at ff, 70 C, 1.95 V, against the plan's 100x. Codes stay monotonic at every corner and sample.
   * - trim_step
     - The largest step under mismatch is 19.7 mV at VOUT against the plan's 15 mV (bench trim, 20 samples a corner). The 12 mV residual row holds at 6.89 mV.
   * - pwell_junction
     - M2's p-well to deep n-well junction is a capacitance only in both netlists (38.6 fF extracted at 0.12 fF/um2), and its few fA of leakage are not simulated.
   * - syn_* (rows of the synthesizer's rail)
     - The synthesizer's rail is not built yet. Its rows (benches wake_syn, regulation_syn, trim_syn, stability_syn, psrr_syn, iq_syn and noise_syn) have no bench and no circuit.
   * - ref_settle
     - The reference settles in 34.1 s at slow (PW after power-on at code 8), 0.33 s at tt and 3.8 ms at fast (bench ref_start), against 10 ms. No settling assist is in the cell yet. Three attempts with followers on VREF and PW forward-biased M2 at power-on or left the taps unsettled (notes/settling-assist.md).
   * - ref_settle_mc
     - 31.2 to 36.5 s over five fixed-seed samples at slow (bench ref_start), for the reason of ref_settle.
   * - settling_assist
     - The reference's settling assist is not built. Cell vref, its drawing and the planted fault aimed at it wait for a cut of the tree's turn-on charge (notes/settling-assist.md).
   * - junction_reverse_bias
     - Junctions of the reference core other than M2's body are forward-biased by the tree's channel charge on full-scale trim steps and at power-on: least -465.6 / -465.1 / -466.6 mV at tt / slow / fast (bench vref_body, extracted cell, CI run on 416480c). The best cut found on the schematic still leaves -55 to -325 mV on trim steps (notes/vref-junction-margins.md).
