# Crossings outside the locked corners

## 1. Runs

The locked corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.6 V, 0 C, res and cap high) and fast
(ff, 1.95 V, 70 C, res and cap low). Before the corners are closed, each block's shortest bench
is run once, outside CI, at the crossings that the specification's ranges allow. The runs below
are on the schematic, with the cells as at commit b0897e6.

The crossings and the way each was run are listed below.

| crossing | section | res and cap | temp | VDD | run by |
|---|---|---|---|---|---|
| fast-hot at 1.6 V | ff | low | 70 C | 1.6 V | `signoff sim signoff/orrtrimwake.toml BENCH --corner fast --at vdd=1.6` |
| ff, passives high | ff | high | 70 C | 1.95 V | hand copy of the fast run (section 3) |
| ss, passives low | ss | low | 0 C | 1.6 V | hand copy of the slow run (section 3) |
| sf | sf | nominal | 27 C | 1.8 V | hand copy of the tt run (section 3) |
| fs | fs | nominal | 27 C | 1.8 V | hand copy of the tt run (section 3) |

Every crossing ran stability, psrr, wake, bias_start, iq and trim, and the first three crossings
also ran regulation. These benches hold the amplifier, the pass device, the divider, the enable
buffer and the bias in the loop. The trim bench runs at 27 C and the crossing's supply, as the
trim rows ask. The loop benches take their code from their own trim search at 27 C, 1.8 V and
1 mA, and then run at the crossing's temperature and supply. The regulation bench ran at the
crossing's temperature and supply only. At fast-hot, 1.6 V, that point is already one of the
regulation row's own sweep, and `--at vdd=1.6` also ran 0 and 27 C (1.20 and 0.70 mV).

The slow-hot and fast-cold crossings at 1.6 V were not run again in this round. The regulation
row's sweep holds their DC points at every sign-off.

## 2. Results

The figures of every run are listed below, with the locked corners beside them for comparison
(`signoff sim ... --corner tt,slow,fast` on the same cells). A figure that misses its row is in
bold. The regulation figure of a locked corner is the worst of the row's six points, and that of
a crossing is at the crossing's temperature and supply.

| figure | row | tt | slow | ss, passives low | fast | ff, 1.6 V | ff, passives high | sf | fs |
|---|---|---|---|---|---|---|---|---|---|
| trim.code | | 7 | 14 | 14 | 2 | 2 | 2 | 0 | 15 |
| trim.resid_mv | trim_residual, <= 12 | 2.24 | 0.40 | 0.17 | 0.39 | 0.33 | 0.37 | **48.04** | **129.16** |
| trim.untrimmed_signed_mv | printed | +7.2 | -53.8 | -53.6 | +61.5 | +61.4 | +61.5 | +129.0 | -175.3 |
| trim.monotonic | printed | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| stability.pm_deg, 0.1-5 mA | phase_margin, >= 45 | 85.4 | 88.7 | 83.2 | 80.7 | 81.4 | 87.0 | 85.4 | 85.4 |
| stability.gm_db, 0.1-5 mA | printed | 10.46 | 10.52 | 10.60 | 10.55 | 11.04 | 10.54 | 10.42 | 10.53 |
| stability.ugf_mhz, 1 mA | printed | 1.65 | 1.25 | 2.14 | 2.17 | 2.00 | 1.29 | 1.67 | 1.61 |
| stability.pm_0ma_deg | printed | 59.4 | 65.1 | 59.2 | 53.3 | 55.2 | 58.8 | 59.9 | 57.3 |
| stability.release_peak_mv | printed | 114.8 | 123.4 | 100.1 | 109.4 | 114.7 | 133.4 | 113.1 | 117.1 |
| psrr.psrr_db, 100 kHz | psrr_100k, >= 24 | 35.85 | 35.38 | 37.17 | 35.64 | 35.81 | 35.65 | 35.67 | 35.95 |
| wake.settle_us | wake_settle, <= 5 | 1.12 | 1.65 | 0.98 | 0.73 | 0.85 | 1.27 | 1.15 | 1.07 |
| wake.vout_err_mv | function, <= 36 | 2.24 | 11.60 | 11.44 | 9.55 | 9.67 | 9.59 | **48.42** | **129.14** |
| wake.vref_kick_mv | printed | -0.20 | +0.17 | +0.36 | -0.35 | +0.44 | -0.27 | +0.22 | -0.28 |
| bias_start.started | bias_startup, >= 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| bias_start.ibias_ua | printed | 2.01 | 1.57 | 2.31 | 2.73 | 2.61 | 1.87 | 2.01 | 2.02 |
| bias_start.start_en_us | printed | 0.058 | 0.091 | 0.093 | 0.048 | 0.076 | 0.045 | 0.055 | 0.059 |
| bias_start.start_ramp_us | printed | 6.06 | 7.06 | 7.29 | 5.39 | 6.52 | 5.16 | 6.25 | 5.90 |
| iq.ipd_na | pd_current, <= 40, tt only | 1.27 | 0.05 | 0.05 | 129.6 | 65.8 | 129.6 | 1.72 | 3.86 |
| iq.iq_ua | quiescent_current, <= 80, tt only | 59.1 | 47.9 | 67.2 | 75.2 | 73.2 | 53.7 | 62.2 | 54.5 |
| regulation.err_mv | regulation, <= 36 | 7.50 | 12.04 | 11.71 | 10.01 | 10.01 | 9.90 | not run | not run |

Every row that these benches judge holds at fast-hot at 1.6 V and at both crossings of the
passives against the transistors. High passives at ff lower the bias current (1.87 uA) and
raise Cc, so the unity-gain frequency falls to 1.29 MHz, and low passives at ss raise it to
2.14 MHz. The phase margin stays above 80 degrees in both, and above 55 degrees at 0 mA.

At sf and fs the loop, the bias and the enable buffer work as at tt. Only the reference misses
its rows (trim_residual and function), as section 4 explains. The loop itself follows VREF there
as closely as at tt, since VOUT - 9/5 VREF at 1 mA after wake is 0.26 mV (sf) and 0.37 mV (fs),
against 0.30 mV at tt.

The power-down and quiescent rows are judged at typical only, so the currents at the other
crossings are printed and judge nothing. At ff and 70 C the power-down current is 65.8 nA at
1.6 V and 129.6 nA at 1.95 V, the same as at the locked fast corner. An operating point with EN
low at fast, each block on its own supply, puts 98.6 nA of the 129.6 nA in the enable buffer,
whose devices are all of minimum length, and 28.6 nA in the pass device.

No block other than the reference missed a row, so no cell was changed.

## 3. Recipe for a crossing without a signoff corner

A crossing is made from a run folder of the locked corner that shares its temperature and
supply. Only the model lines change, and the option line with gmin and abstol stays as it is.
Each locked corner is first run into a folder outside the project.

```
B=/tmp/crossings
cd /work/main
signoff sim signoff/orrtrimwake.toml BENCH --corner tt,slow,fast --samples 0 -j 3 --out $B/base_BENCH
```

The folder to copy is `$B/base_BENCH/spec/BENCH/CORNER` (`CORNER_temp_27` for trim and
`CORNER_temp_T_vdd_V` for regulation), and the start-up file is `$B/base_BENCH/spice/.spiceinit`.
A command bench's folder holds header.spice and cells.spice, and a deck bench's folder holds
run.sp and cells.spice.

The conditions of each crossing are listed below. The source corner already has the crossing's
temperature and supply. Another temperature or supply would take the `.temp` and
`.param vdd=` lines (both of them in a deck's run.sp) and the SIGNOFF_TEMP and SIGNOFF_VDD values.

| crossing | source corner | edit | SIGNOFF_TEMP | SIGNOFF_VDD | trim folder | regulation folder |
|---|---|---|---|---|---|---|
| ff, passives high | fast | $HIGH | 70 | 1.95 | fast_temp_27 | fast_temp_70_vdd_1.95 |
| ss, passives low | slow | $LOW | 0 | 1.6 | slow_temp_27 | slow_temp_0_vdd_1.6 |
| sf | tt | $SF | 27 | 1.8 | tt_temp_27 | |
| fs | tt | $FS | 27 | 1.8 | tt_temp_27 | |

The edits are sed scripts on header.spice or run.sp. The passive edits change parameters_res_*,
parameters_cap_* and both rescap files (res_X__cap_Y.spice and its __lin twin), and the section
edits change parameters_fet_*, corners/SECTION.spice and corners/SECTION/specialized_cells.spice.

```
HIGH='s/parameters_res_low/parameters_res_high/; s/parameters_cap_low/parameters_cap_high/; s/res_low__cap_low/res_high__cap_high/g'
LOW='s/parameters_res_high/parameters_res_low/; s/parameters_cap_high/parameters_cap_low/; s/res_high__cap_high/res_low__cap_low/g'
SF='s/parameters_fet_tt/parameters_fet_sf/; s#corners/tt#corners/sf#g'
FS='s/parameters_fet_tt/parameters_fet_fs/; s#corners/tt#corners/fs#g'
```

For the trim bench, SIGNOFF_TEMP is 27. A command bench is then run from the project's root, as
in this example for stability at ff with high passives.

```
D=$B/ff_passives_high/stability
mkdir -p $D
cp $B/base_stability/spec/stability/fast/header.spice $B/base_stability/spec/stability/fast/cells.spice $D/
cp $B/base_stability/spice/.spiceinit $D/
sed -i "$HIGH" $D/header.spice
cd /work/main && SIGNOFF_HEADER=$D/header.spice SIGNOFF_NETLIST=$D/cells.spice SIGNOFF_DIR=$D \
    SIGNOFF_VDD=1.95 SIGNOFF_TEMP=70 SIGNOFF_CORNER=ff_passives_high python3 -m benches.stability
```

A deck bench is run in its own folder, as in this example for iq.

```
D=$B/ff_passives_high/iq
mkdir -p $D
cp $B/base_iq/spec/iq/fast/run.sp $B/base_iq/spec/iq/fast/cells.spice $B/base_iq/spice/.spiceinit $D/
sed -i "$HIGH" $D/run.sp
cd $D && ngspice -b run.sp > run.log
```

SPICE_USERINIT_DIR must be unset in the shell, so that ngspice reads the .spiceinit in the
folder where it runs (one thread, hsa behaviour). The recipe was checked by repeating psrr and
iq at fast with no edit, which gave the sign-off's own figures (35.6441 dB and 129.5508 nA).

## 4. sf and fs: the reference fails

The trim bench's figures at sf and fs are listed below, with tt for comparison. Voltages are
VOUT at 27 C, 1.8 V and 1 mA.

| section | VOUT code 0 / 8 / 15 | range | steps | trimmed code | residual | untrimmed | monotonic |
|---|---|---|---|---|---|---|---|
| tt | 1.1258 / 1.2072 / 1.2687 V | 142.8 mV | 8.3-11.0 mV | 7 | 2.2 mV | +7.2 mV | yes |
| sf | 1.2480 / 1.3290 / 1.4011 V | 153.0 mV | 8.4-11.9 mV | 0 | 48.0 mV | +129.0 mV | yes |
| fs | 0.9604 / 1.0247 / 1.0708 V | 110.5 mV | 6.1-8.9 mV | 15 | 129.2 mV | -175.3 mV | yes |

Cause. In these sections the kit moves the native device much further than nfet_01v8. The
currents of single devices are listed below, each against its own tt current. They come from
one operating point for each section, with the kit's sky130.lib.spice section, 27 C and
gmin = abstol = 1e-16.

| device and bias | ss | ff | sf | fs |
|---|---|---|---|---|
| native w=2 l=0.9, VGS = 0, VSB = 0.67 V, VDS = 1.13 V | 0.38 | 2.47 | 5.57 | 0.13 |
| M2, nfet_01v8 w=84 l=2, diode at 0.22 V | 0.67 | 1.50 | 2.04 | 0.49 |
| M3 unit, nfet_01v8 w=0.42 l=16, diode at 0.11 V | 0.69 | 1.56 | 2.86 | 0.35 |
| ladder, pfet_01v8 w=1 l=0.15, diode at 30 mV | 0.19 | 5.50 | 0.06 | 12.6 |

VREF follows the native's threshold against that of the stack, so the untrimmed error at code 8,
referred to VREF, grows from -30 and +34 mV (ss and ff) to -97 mV (fs) and +72 mV (sf). The codes
reach 45 mV below code 8 at sf and 26 mV above it at fs, so neither section can be trimmed to
1.2 V. At sf the ladder also carries 16.5 times less than at tt, which leaves the taps more open to
the tree's off currents. The steps there are uneven (8.4 to 11.9 mV at VOUT, where tt falls
smoothly from 11.0 to 8.3 mV), but every step is positive.

Trim range needed. The trim residual row asks for 12 mV, so a step at VOUT may be at most
24 mV, and 16 codes span at most 15 x 24 = 360 mV. The spread to cover at code 8 runs from
-175.3 mV (fs) to +129.0 mV (sf), and 3 sigma of mismatch (sigma about 6 mV at VOUT, bench trim
with 20 samples) adds 18 mV at each end. Code 8 then needs 193 mV of reach below it and 147 mV
above. Eight steps of 24 mV give 192 mV below, so even an ideal trim of even 24 mV steps would
only just fail to cover fs. The body-effect trim spans about (n - 1) x VMID, 80 mV at VREF and
145 mV at VOUT with VMID near 0.45 V. Reaching 340 mV at VOUT would need about 190 mV at VREF,
and so a VMID near 1.1 V, above VREF itself. The sf and fs spread is therefore out of reach of a
body-bias trim of this stack, and only a reference whose native tracks its stack across the
sections can close it.

Status. Not mended. The architecture fixes the stack devices (nfet_01v8) and the ladder
(diode-connected PMOS), so the native's skew against them stands. The case is kept on
signoff/pending as crossings_sf_fs.

## 5. Supply step while enabled

The 1.6 to 1.95 V supply step with the macro enabled is the command bench supply_step
(benches/supply_step.py). The reference's own body margin on supply steps and at power-on is the
bench vref_body (signoff/vref.toml).

## 6. Operating point at sf

At sf (27 C, 1.8 V) the psrr bench stopped in its own trim search. The operating point at code 3
went through dynamic gmin stepping, true gmin stepping and source stepping without converging,
and ngspice fell back to its transient op, which the bench refuses. That point was no DC point
at all. After the transient op's 10 us, VREF was still at 0.240 V and VOUT at 0.432 V. The other
fifteen codes converged. Note that almost every operating point of the macro needs gmin stepping,
at tt as well (16 of the 17 in the psrr trim search), because the direct Newton iteration from
the initial junction voltages fails.

### 6.1 Cause

The node at fault is the reference's p-well (PW) with the ladder taps and tree nodes behind it.
The runs that located it are listed below, all at sf, code 3, 27 C, 1.8 V and 1 mA.

| run | result |
|---|---|
| macro, EN high | gmin and source stepping fail, transient op |
| macro, EN low (power-down) | converges at the first iteration, VREF 0.70900 V |
| vref and cref alone, codes 0 to 15 | every code converges, VREF 0.70900 V at code 3 |
| VREF held at 0.709 V, or PW, IB or GATE held at its point | converges |
| VMID or FB held at its point | transient op |
| nodeset on PW, on VREF, on VREF, VMID and PW, or on IB, each at its point | transient op |
| dynamic gmin stepping alone | stops within 23 uV of VREF's point, with every ladder tap and tree node still moving by 10 to 120 uV an iteration |

PW and the taps are held by the ladder alone, and at sf the ladder carries 15 times less than at
tt. The currents of its end devices and the conductance seen at PW (a source on PW swept with the
rest of the macro free) are listed below.

| figure, code 3 | tt | sf |
|---|---|---|
| ladder current, VSS end | 3.12 pA | 0.207 pA |
| ladder current, VMID end | 3.06 pA | 0.168 pA |
| gds of the VSS-end ladder device | 72 pS | 4.3 pS |
| conductance at PW | 46 pS | 3 pS |
| PW where its current crosses zero | 0.34 V | 0.385 V |

PW has one state at both sections, since its current crosses zero once between 0 and 0.75 V. The
bias cell has one state as well (a source on NBIAS crosses zero once, at 0.64 V), and no node of
any cell lacks a DC path. The failure is therefore numerical. Sparse 1.3 accepts a pivot down to
1e-3 of the largest entry in its column by default, and the round-off that this leaves on nodes of
a few pS exceeds the Newton step tolerance there. Which code fails depends on the pivot order,
not on the circuit's point. The 48 operating points of sf (16 codes at 0, 1 and 5 mA) ended as
listed below.

| solver | operating points that fell to the transient op |
|---|---|
| Sparse, pivrel 1e-3 (default) | code 3 at 0, 1 and 5 mA |
| Sparse, pivrel 1e-2 | none (one dynamic gmin stepping failed, true gmin stepping recovered) |
| Sparse, pivrel 0.1 | code 3 at 0, 1 and 5 mA |
| Sparse, pivrel 0.5 | none |
| Sparse, pivrel 1 | none |
| KLU | code 1 at 1 and 5 mA |

A nodeset cannot help, because it only steers the first iterations and the iteration fails at
the solution itself.

### 6.2 Fix

benches/ldo.py puts `option pivrel=1` at the start of the trim search and of the trimmed start,
so that Sparse pivots on the largest entry of each column. It is the same at every corner. The
bench's own analyses in the same run keep it. gmin, abstol, reltol and itl stay as configured in
signoff/orrtrimwake.toml. The circuit was not changed. A ladder that carries more current at sf
would remove the cause, but it is a change of the reference cell.

With the fix, all 48 operating points converge without gmin stepping failing at sf, tt, slow,
fast and fs. Between pivrel 1e-3 and 1, the operating points that converged in both moved by at
most 0.6 uV (tt), 3.5 uV (slow), 0.3 uV (fast), 3.6 uV (fs) and 22.7 uV (sf). That is within the
reltol of 1e-4 on VOUT.

The operating point was compared with a transient op long enough for PW to settle, whose time
constant at sf is near 1 s (3.2 pF of xhold on 3 pS). The transient op ran 80 s at sf and 40 s
at the locked corners, with 1 ms steps and Gear integration, because trapezoidal integration left
up to 0.2 mV of ringing on VOUT at those steps. The differences are listed below (transient op
less operating point, 27 C, 1.8 V, 1 mA).

| section | code | VOUT | VREF |
|---|---|---|---|
| tt | 7 | +5.2 uV | +2.9 uV |
| tt | 8 | +1.0 uV | +0.5 uV |
| slow | 14 | +2.7 uV | +1.5 uV |
| slow | 8 | +5.4 uV | +3.0 uV |
| fast | 2 | +0.6 uV | +0.4 uV |
| fast | 8 | +1.0 uV | +0.6 uV |
| sf | 0 | +9.0 uV | +5.0 uV |
| sf | 3 | +51.5 uV | +28.6 uV |
| sf | 8 | +72.7 uV | +40.4 uV |

Every point agrees within 0.1 mV.

The bench figures at the locked corners before and after the fix are listed below (cells at
commit 31cc0a3, extracted reference, `--samples 0`).

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| trimmed code (psrr, stability, trim) | 7 | 7 | 14 | 14 | 2 | 2 |
| psrr.psrr_db | 35.415674 | 35.415675 | 35.031712 | 35.031713 | 35.134596 | 35.134596 |
| stability.pm_deg | 85.436 | 85.436 | 88.699 | 88.699 | 80.676 | 80.676 |
| stability.pm_0ma_deg | 59.367 | 59.367 | 65.083 | 65.083 | 53.278 | 53.278 |
| stability.release_settle_us | 0.8449 | 0.8449 | 1.0978 | 1.0977 | 0.64484 | 0.64484 |
| trim.resid_mv | 2.2406 | 2.2406 | 0.35675 | 0.35755 | 0.31237 | 0.31248 |
| trim.untrimmed_signed_mv | +7.1893 | +7.1892 | -53.243 | -53.240 | +60.781 | +60.781 |
| trim.max_step_mv | 10.986 | 10.986 | 10.093 | 10.092 | 11.348 | 11.348 |

The other 63 stability figures are unchanged to the digits printed. No VOUT of the nine trim
searches moved by more than 6.4 uV (trim bench, slow).

### 6.3 sf figures

The psrr bench at sf gave the figures below. It was run by the recipe of section 3 ($SF on the
tt folder of psrr), with the reference extracted from build/gds/vref.gds and the other blocks
schematic, on the cells at commit 31cc0a3.

| figure | sf |
|---|---|
| trimmed code | 0 |
| VOUT, code 0 / 8 / 15 | 1.2466 / 1.3272 / 1.3998 V |
| psrr.psrr_db, 100 kHz, 1 mA | 35.25 dB |

The same run on the cells at commit 1236696 (pass device at L=0.19, new enable buffer) gave code 0
and 35.23 dB, against 35.40 dB at tt. Without the fix it still stopped at the transient op.

Code 0 leaves VOUT 46.6 mV above 1.2 V, which is the reference's own failure at sf (section 4).

Not run: the other command benches at sf with the fix (stability, wake, regulation, noise,
supply_step, model), the psrr bench at fs, and mismatch samples. At the locked corners the wake,
regulation, noise, supply_step and model benches were not run again either, although they take
the trim search too and so run with pivrel 1. The deck benches (iq, bias_start, gmin_check,
ref_start) do not use benches/ldo.py.

### 6.4 KLU at sf

Since the command benches moved to KLU, the stability bench stops at sf in its trim search.
The run below is the recipe of section 3 ($SF on the tt folder of stability) on the cells at
commit b6f0ae8, every block extracted. Of the 17 operating points of the search, 16 converge
through dynamic gmin stepping, which 16 of the 17 need at tt as well.
Code 1 at 1 mA fails dynamic gmin stepping, true gmin stepping and source stepping, and its
transient op leaves VOUT at 0.474 V and VREF at 0.263 V, which is no DC point. Sparse with
pivrel 1 finds the point at VOUT 1.256415 V, VREF 0.697868 V and PW 0.443500 V.

The failing nodes are PW, the ladder taps and the tree's level nodes. No node lacks a DC path.
The impedances seen at the nodes of the converged point (a tf analysis at each node, Sparse,
code 1) are listed below.

| nodes | impedance | conductance |
|---|---|---|
| PW and the selected path (tap14, level1_0 to level3_0) | 195 GOhm | 5.1 pS |
| other taps and level nodes | 95 to 405 GOhm | 2.5 to 10.5 pS |
| VREF, VMID and the native chain | 15 to 40 MOhm | 25 to 68 nS |

The runs that located the fault are listed below, all at sf, code 1, 27 C, 1.8 V and 1 mA, with
KLU and the configured gmin, abstol, reltol and itl.

| run | result |
|---|---|
| transient op disabled (`optran 1 1 1 0 0 0`) | gmin and source stepping fail; only PW, taps and level nodes miss their tolerance |
| dynamic gmin stepping alone | converges with 1e-17 S on every diagonal, fails when it is removed |
| Newton alone from a nodeset of all 174 nodes at the Sparse point | no convergence in 500 iterations: a period-2 cycle between PW 0.443441 and 0.443518 V (VREF 0.697880 and 0.697865 V, VOUT 1.25644 and 1.25641 V) about the Sparse point |
| 1e-16 or 1e-17 S from every node to VSS | converges; 1e-18 S does not, nor 1e-17 S on the reference's nodes alone or on the other nodes alone |
| current source from PW to VSS, Newton from the nodeset | 10, 1 and 0.1 fA converge (8, 8 and 16 iterations), 0.03 and 0.01 fA cycle |
| 0.1 fA from tap14 through the switches to PW, no net injection | cycles |
| trim search with a 0.3 fA sink on PW | all 17 points converge |
| trim search with a 1 fA sink on PW | code 0 falls to the transient op |
| PW held by a source and swept over 0.4433 to 0.4437 V in 4 uV steps (Sparse, reltol 1e-6) | the current into PW falls by about 7 pS but scatters by 0.4 fA from step to step |

The cycle is the failure. Its half amplitude (38 uV on PW) on the cluster's 5 pS is 0.2 fA,
the size of the scatter of PW's current with its voltage, and it exceeds PW's tolerance
(reltol x 0.44 V + 1 uV = 45 uV). Which device makes PW's current rough at that level was not
found. Whether an operating point lands inside the tolerance then depends on the path that
the solver takes, so a change of solver, pivot threshold, nodeset or a sub-fA sink only moves
the failure to another code.

Status. Not mended. A nodeset does not help, since the iteration cycles from the exact point,
and no sink on PW converged every code. The stability figures at tt are those of the tt run at
the same commit (code 7, pm_deg 76.30, pm_0ma_deg 51.92, release_peak_mv 142.11).
