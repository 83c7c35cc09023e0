# ==============================================================================
# supply_step.py  1.6 -> 1.95 V supply step while enabled, 1 mA
# ==============================================================================
from benches import ldo

LOAD = 1e-3
STEP_AT = 20e-6
STEP_RISE = 1e-6
STOP = 220e-6
LOW, HIGH = 1.6, 1.95


def circuit(run):
    return ldo.includes(run) + ldo.SOLVER + f"""
* macro supply: 1.6 V, then 1.95 V in 1 us, at every corner
vdd   vdd   0 dc {run.vdd} pwl(0 {LOW} {STEP_AT} {LOW} {STEP_AT + STEP_RISE} {HIGH})

* EN and TRIM from the always-on logic supply at the corner's level
ven   en    0 dc 0
""" + ldo.TRIM_PINS + ldo.RAIL_UNDER_TEST


def step_lines(code, label, vdd):
    """One transient at a code; deviations are taken from the settled start at 1.6 V."""
    return ldo.code_lines(code, vdd) + [
        f"tran 20n {STOP} 0 100n",
        "let vref_deviation = v(xdut.vref) - v(xdut.vref)[0]",
        "let vout_deviation = v(vout) - v(vout)[0]",
        "let body_margin = v(xdut.xvref.vmid) - v(xdut.xvref.pw)",
        f"let vref_{label}step_mv = 1e3*vecmax(abs(vref_deviation))",
        f"let vout_{label}step_mv = 1e3*vecmax(abs(vout_deviation))",
        f"let pw_margin_{label}mv = 1e3*vecmin(body_margin)",
        f"print vref_{label}step_mv vout_{label}step_mv pw_margin_{label}mv",
    ]


def main():
    run = ldo.Run.from_environment()
    text = circuit(run)
    outputs, code, control = ldo.trimmed_start(run, text)
    control += [f"alter iload dc={LOAD}", "save v(vout) v(xdut.vref) v(xdut.xvref.vmid) v(xdut.xvref.pw)"]

    # trimmed code, then the two ends of the ladder (code 15 takes the tap at VSS, code 0 the one nearest M2's source)
    runs = {"": code, "c15_": 15, "c0_": 0}
    for label, each in runs.items():
        control += step_lines(each, label, run.vdd)
    names = [f"{kind}_{label}{unit}" for label in runs
             for kind, unit in (("vref", "step_mv"), ("vout", "step_mv"), ("pw_margin", "mv"))]
    found = ldo.values(ldo.ngspice(run, "supply_step", control, text), ["vout_trimmed"] + names, "supply_step")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    ldo.report({"code": code} | {name: found[name] for name in names})


if __name__ == "__main__":
    ldo.main(main, "supply_step")
