# ==============================================================================
# model.py  model parameters from block runs, model against the macro
# ==============================================================================
import json

from benches import ldo
from benches.measure import MeasureError, read_complex_table, read_table
from model.ldo_model import CODES, TRIM_LOAD, TRIM_TEMP, TRIM_VDD, ModelError, Noise, Parameters, fit_reference, \
    worst_error

TEMPS = (0.0, 27.0, 70.0)
LOADS = (0.0, 1e-3, 5e-3)
SUPPLIES = (1.6, 1.95)
NOISE_SWEEP = "dec 10 10 10meg"
NOISE_BAND = 100.0, 1e6
SOLVER = ".options sparse\n"


# ==============================================================================
# Block netlists
# ==============================================================================
def reference_block(run, options=""):
    return ldo.includes(run) + options + f"""
* supply, its AC unit the noise run's input
vdd      vdd    0      dc {TRIM_VDD} ac 1
""" + ldo.TRIM_PINS + f"""
* reference, its hold capacitor and the drawn wire's load
xvref    vdd 0 trim0 trim1 trim2 trim3 vref sel pw vref
xassist  vdd 0 0 0 0 0 sel pw tick tick_tap refassist
xcref    vref 0 cref
cw_vref  vref   0      {ldo.wire_load(run.rail, "vref")}
"""


def loop_block(run, options=""):
    return ldo.includes(run) + options + f"""
* supply, enable and the reference level from a source
vdd      vdd    0      dc {TRIM_VDD}
ven      en_in  0      dc {TRIM_VDD}
ren      en_in  en     1k
vref_in  vref   0      dc 0.6 ac 1
""" + ldo.loop_blocks(run.rail) + f"""
* load
xcl      vout   0      load_cap
iload    vout   0      dc {TRIM_LOAD}
"""


def divider_block(run, options=""):
    return ldo.includes(run) + options + f"""
* output level from a source, the amplifier's input gate on FB as its load
vout     vout   0      dc 1.2 ac 1
xfb      vout fb 0 fbdiv
cw_fb    fb     0      {ldo.wire_load(run.rail, "fb")}
xgate    vdd    fb     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
vdd      vdd    0      dc {TRIM_VDD}
"""


# ==============================================================================
# Block runs
# ==============================================================================
def run_reference(run):
    """VREF at every code and temperature, VMID at code 8, and the line at code 8, 27 C."""
    control = []
    for index, temp in enumerate(TEMPS):
        control.append(f"option temp={temp}")
        for code in CODES:
            control += ldo.code_lines(code, TRIM_VDD) + ["op", f"let vref_t{index}_c{code} = v(vref)",
                                                          f"print vref_t{index}_c{code}"]
            if code == 8:
                control += [f"let vmid_t{index} = v(xvref.vmid)", f"print vmid_t{index}"]
    control += ldo.code_lines(8, TRIM_VDD) + ["op", "let vref_again = v(vref)", "print vref_again"]

    control += [f"option temp={TRIM_TEMP}"]
    for label, vdd in zip(("low", "high"), SUPPLIES):
        control += [f"alter vdd dc={vdd}"] + ldo.code_lines(8, vdd) + [
            "op", f"let vref_{label} = v(vref)", f"print vref_{label}"]

    text = ldo.ngspice(run, "reference_block", control, reference_block(run))
    names = [f"vref_t{i}_c{code}" for i in range(len(TEMPS)) for code in CODES]
    names += [f"vmid_t{i}" for i in range(len(TEMPS))] + ["vref_again", "vref_low", "vref_high"]
    found = ldo.values(text, names, "reference_block")
    ldo.check_same_circuit(found[f"vref_t{len(TEMPS) - 1}_c8"], found["vref_again"], 8)
    return found


def run_loop(run, vref_levels):
    """FB - VREF at each temperature with VREF at its code-8 level; load and line at 27 C."""
    control = []
    for index, (temp, level) in enumerate(zip(TEMPS, vref_levels)):
        control += [f"option temp={temp}", f"alter vref_in dc={level}", "op",
                    f"let offset_t{index} = v(fb) - v(vref)", f"print offset_t{index}"]
    middle = TEMPS.index(TRIM_TEMP)
    control += [f"option temp={TRIM_TEMP}", f"alter vref_in dc={vref_levels[middle]}"]
    for index, load in enumerate(LOADS):
        control += [f"alter iload dc={load}", "op", f"let vout_load{index} = v(vout)", f"print vout_load{index}"]
    control += [f"alter iload dc={TRIM_LOAD}"]
    for label, vdd in zip(("low", "high"), SUPPLIES):
        control += [f"alter vdd dc={vdd}", f"alter ven dc={vdd}", "op",
                    f"let vout_{label} = v(vout)", f"print vout_{label}"]

    text = ldo.ngspice(run, "loop_block", control, loop_block(run))
    names = [f"offset_t{i}" for i in range(len(TEMPS))] + [f"vout_load{i}" for i in range(len(LOADS))]
    return ldo.values(text, names + ["vout_low", "vout_high"], "loop_block")


def run_divider(run):
    """R1/R2 at each temperature from FB with VOUT held at 1.2 V."""
    control = []
    for index, temp in enumerate(TEMPS):
        control += [f"option temp={temp}", "op", f"let ratio_t{index} = (v(vout) - v(fb)) / v(fb)",
                    f"print ratio_t{index}"]
    text = ldo.ngspice(run, "divider_block", control, divider_block(run))
    return ldo.values(text, [f"ratio_t{i}" for i in range(len(TEMPS))], "divider_block")


def noise_spectrum(run, name, circuit, control):
    """One .noise (sparse solver: KLU breaks .noise), its output spectrum in V^2/Hz."""
    ldo.ngspice(run, name, control + ["setplot noise1", f"wrdata {name}.txt onoise_spectrum"], circuit)
    try:
        frequency, density = read_table(run.folder / f"{name}.txt", 1)
    except MeasureError as error:
        raise ldo.BenchError(f"run {name}: {error}") from None
    return frequency, [value ** 2 for value in density]


def run_noise(run, vref_level):
    middle = [f"option temp={TRIM_TEMP}"]
    frequency, reference = noise_spectrum(run, "reference_noise", reference_block(run, SOLVER),
                                          middle + ldo.code_lines(8, TRIM_VDD) + [f"noise v(vref) vdd {NOISE_SWEEP}"])
    loop_control = middle + [f"alter vref_in dc={vref_level}"]
    loop_frequency, loop = noise_spectrum(run, "loop_noise", loop_block(run, SOLVER),
                                          loop_control + [f"noise v(vout) vref_in {NOISE_SWEEP}"])
    divider_frequency, divider = noise_spectrum(run, "divider_noise", divider_block(run, SOLVER),
                                                middle + [f"noise v(fb) vout {NOISE_SWEEP}"])

    ldo.ngspice(run, "loop_gain", loop_control + [f"ac {NOISE_SWEEP}", "wrdata loop_gain.txt v(vout)"],
                loop_block(run, SOLVER))
    try:
        gain_frequency, gain = read_complex_table(run.folder / "loop_gain.txt", 1)
    except MeasureError as error:
        raise ldo.BenchError(f"run loop_gain: {error}") from None

    grids = [frequency, loop_frequency, divider_frequency, gain_frequency]
    if any(len(grid) != len(frequency) or any(abs(a / b - 1) > 1e-6 for a, b in zip(grid, frequency)) for grid in grids):
        raise ldo.BenchError("the noise and gain runs did not share one frequency grid")
    return Noise(tuple(frequency), tuple(reference), tuple(loop), tuple(divider), tuple(abs(value) for value in gain))


# ==============================================================================
# Parameters and comparison
# ==============================================================================
def parameters(reference, loop, divider):
    stacks, fit_errors = [], []
    for index in range(len(TEMPS)):
        stack, worst = fit_reference({code: reference[f"vref_t{index}_c{code}"] for code in CODES},
                                     reference[f"vmid_t{index}"])
        stacks.append(stack)
        fit_errors.append(worst)
    loop_line = (loop["vout_high"] - loop["vout_low"]) / (SUPPLIES[1] - SUPPLIES[0])
    reference_line = (reference["vref_high"] - reference["vref_low"]) / (SUPPLIES[1] - SUPPLIES[0])
    values = {
        "temps": list(TEMPS),
        "reference": [vars(stack) for stack in stacks],
        "divider_ratio": [divider[f"ratio_t{i}"] for i in range(len(TEMPS))],
        "offset": [loop[f"offset_t{i}"] for i in range(len(TEMPS))],
        "rout": (loop["vout_load1"] - loop["vout_load2"]) / (LOADS[2] - LOADS[1]),
        "loop_line": loop_line,
        "reference_line": reference_line,
    }
    return Parameters.from_dict(values), max(fit_errors)


def write_parameters(run, model, noise):
    """model_parameters.json of the run: the set of one rail at one corner, named by both."""
    record = {"rail": run.rail.name, "corner": run.corner, "parameters": model.as_dict(), "noise": vars(noise)}
    path = run.folder / "model_parameters.json"
    path.write_text(json.dumps(record, indent=1))
    return path


def main():
    run = ldo.Run.from_environment()
    reference = run_reference(run)
    levels = [reference[f"vref_t{i}_c8"] for i in range(len(TEMPS))]
    loop = run_loop(run, levels)
    divider = run_divider(run)
    try:
        model, fit_error = parameters(reference, loop, divider)
    except ModelError as error:
        raise ldo.BenchError(f"block runs gave no model: {error}") from None
    noise = run_noise(run, levels[TEMPS.index(TRIM_TEMP)])

    # the macro at the trim conditions
    transistors = ldo.trim_search(run)
    worst, error = worst_error(model, transistors)

    write_parameters(run, model, noise)

    figures = {f"err_c{code}_mv": (model.vout(code) - transistors[code]) * 1e3 for code in CODES}
    figures |= {
        "err_mv": abs(error) * 1e3,
        "err_code": worst,
        "ref_fit_mv": fit_error * 1e3,
        "divider_gain": model.gain(TRIM_TEMP),
        "offset_mv": model.offset[TEMPS.index(TRIM_TEMP)] * 1e3,
        "rout_mohm": model.rout * 1e3,
        "line_uv_per_v": model.line() * 1e6,
        "gamma": model.reference[TEMPS.index(TRIM_TEMP)].gamma,
        "two_phi": model.reference[TEMPS.index(TRIM_TEMP)].two_phi,
        "vn_model_uvrms": noise.integral(*NOISE_BAND) * 1e6,
        "vn_reference_uvrms": noise.integral(*NOISE_BAND, part="reference") * 1e6,
        "vn_loop_uvrms": noise.integral(*NOISE_BAND, part="loop") * 1e6,
        "vn_divider_uvrms": noise.integral(*NOISE_BAND, part="divider") * 1e6,
    }
    ldo.report(figures)


if __name__ == "__main__":
    ldo.main(main, "model")
