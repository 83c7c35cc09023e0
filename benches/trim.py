# ==============================================================================
# trim.py  trim bench: sixteen codes, the picker, the residual
# ==============================================================================
from benches import ldo
from model.trim import TARGET_VOLTS, pick_code


def main():
    run = ldo.Run.from_environment()
    outputs = ldo.trim_search(run, temp=run.temp, vdd=run.vdd)
    code = pick_code(outputs)
    steps = [outputs[code + 1] - outputs[code] for code in range(15)]

    figures = {f"vout_c{code}": outputs[code] for code in range(16)}
    figures |= {
        "code": code,
        "resid_mv": abs(outputs[code] - TARGET_VOLTS) * 1e3,
        "untrimmed_mv": abs(outputs[8] - TARGET_VOLTS) * 1e3,
        "untrimmed_signed_mv": (outputs[8] - TARGET_VOLTS) * 1e3,
        "range_mv": (outputs[15] - outputs[0]) * 1e3,
        "max_step_mv": max(steps) * 1e3,
        "monotonic": float(all(step > 0 for step in steps)),
    }
    ldo.report(figures)


if __name__ == "__main__":
    ldo.main(main, "trim")
