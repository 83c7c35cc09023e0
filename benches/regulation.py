# ==============================================================================
# regulation.py  regulation bench: trim at 27 C, then temperature, supply, load
# ==============================================================================
from benches import ldo
from model.trim import TARGET_VOLTS

LOADS = {"0ma": 0.0, "1ma": 1e-3, "5ma": 5e-3}


def main():
    run = ldo.Run.from_environment()
    outputs, code, control = ldo.trimmed_start(run)
    for label, amps in LOADS.items():
        control += [f"alter iload dc={amps}", "op", f"let vout_{label} = v(vout)", f"print vout_{label}"]
    names = ["vout_trimmed"] + [f"vout_{label}" for label in LOADS]
    found = ldo.values(ldo.ngspice(run, "regulation", control), names, "regulation")

    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    errors = {label: (found[f"vout_{label}"] - TARGET_VOLTS) * 1e3 for label in LOADS}
    figures = {"code": code, "vout_trimmed": found["vout_trimmed"]}
    figures |= {f"err_{label}_mv": error for label, error in errors.items()}
    figures["err_mv"] = max(abs(error) for error in errors.values())
    ldo.report(figures)


if __name__ == "__main__":
    ldo.main(main, "regulation")
