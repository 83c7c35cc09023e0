# ==============================================================================
# stability.py  loop gain over load at the trimmed code
# ==============================================================================
from benches import ldo
from benches.measure import MeasureError, loop_margins, peak_deviation, read_complex_table, read_table, \
    settle_time, tian_return_ratio

LOADS = {"0p1ma": 0.1e-3, "0p3ma": 0.3e-3, "1ma": 1e-3, "3ma": 3e-3, "5ma": 5e-3, "0ma": 0.0}
SWEEP = "ac dec 40 10 1g"

RELEASE_AT = 2e-6
RELEASE_EDGE = 100e-9
RELEASE_STOP = 42e-6
SETTLE_BAND = 0.01


def circuit(run):
    return ldo.includes(run) + ldo.SOLVER + f"""
* supply and enable
vdd      vdd    0      dc {run.vdd}
ven      en_in  0      dc 0
ren      en_in  en     1k
""" + ldo.TRIM_PINS + f"""
* reference; FB opened between the divider tap and the amplifier
xvref    vdd 0 trim0 trim1 trim2 trim3 vref sel pw vref
xassist  vdd 0 0 0 0 0 sel pw tick tick_tap refassist
xcref    vref 0 cref
""" + ldo.loop_blocks(run.rail, "fbamp") + f"""
* Tian probe, both sources 0 at DC, so the loop is closed for op and tran
vprobe   fb     fbamp  dc 0 ac 0
iprobe   0      fb     dc 0 ac 0

* load and the 5 -> 0 mA release
xcl      vout   0      load_cap
iload    vout   0      dc 0
irelease vout   0      dc 0 pwl(0 5m {RELEASE_AT} 5m {RELEASE_AT + RELEASE_EDGE} 0)
"""


def summary(margins):
    """Row and printed figures from {load tag: (ugf, phase margin, gain margin)}; 0 mA stays out of the row."""
    missing = [tag for tag in LOADS if tag not in margins]
    if missing:
        raise MeasureError(f"no loop gain at {', '.join(missing)}")
    judged = [margins[tag] for tag, amps in LOADS.items() if amps > 0]
    return {
        "pm_deg": min(phase for _, phase, _ in judged),
        "gm_db": min(gain for _, _, gain in judged),
        "ugf_mhz": margins["1ma"][0] / 1e6,
        "pm_0ma_deg": margins["0ma"][1],
    }


def main():
    run = ldo.Run.from_environment()
    text = circuit(run)
    outputs, code, control = ldo.trimmed_start(run, text)

    # voltage, then current injection at each load
    for tag, amps in LOADS.items():
        control += [f"alter iload dc={amps}",
                    "alter vprobe acmag=1", "alter iprobe acmag=0", SWEEP, f"wrdata voltage_{tag}.txt v(fb) i(vprobe)",
                    "alter vprobe acmag=0", "alter iprobe acmag=1", SWEEP, f"wrdata current_{tag}.txt v(fb) i(vprobe)"]

    # load release: final value from an operating point at 0 mA
    control += ["alter iprobe acmag=0", "alter iload dc=0", "op", "let vout_release_final = v(vout)",
                "print vout_release_final", "save v(vout)", f"tran 2n {RELEASE_STOP} 0 10n", "wrdata release.txt v(vout)"]
    found = ldo.values(ldo.ngspice(run, "stability", control, text), ["vout_trimmed", "vout_release_final"],
                       "stability")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)

    try:
        margins = {}
        for tag in LOADS:
            frequencies, v_voltage, i_voltage = read_complex_table(run.folder / f"voltage_{tag}.txt", 2)
            again, v_current, i_current = read_complex_table(run.folder / f"current_{tag}.txt", 2)
            if again != frequencies:
                raise MeasureError(f"the two probe runs at {tag} hold different frequencies")
            loop = tian_return_ratio((v_voltage, i_voltage), (v_current, i_current))
            margins[tag] = loop_margins(frequencies, loop)
        figures = summary(margins)

        times, vout = read_table(run.folder / "release.txt", 1)
        final = found["vout_release_final"]
        peak = peak_deviation(times, vout, final, RELEASE_AT)
        settle = settle_time(times, vout, final, SETTLE_BAND * final, RELEASE_AT)
    except MeasureError as error:
        raise ldo.BenchError(f"stability: {error}") from None

    printed = {"code": code}
    for tag, (ugf, phase, gain) in margins.items():
        printed |= {f"pm_load_{tag}_deg": phase, f"ugf_load_{tag}_mhz": ugf / 1e6, f"gm_load_{tag}_db": gain}
    printed |= figures
    printed |= {"release_peak_mv": peak * 1e3, "release_settle_us": settle * 1e6}
    ldo.report(printed)


if __name__ == "__main__":
    ldo.main(main, "stability")
