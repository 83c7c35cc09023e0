# ==============================================================================
# noise.py  output noise 100 Hz to 1 MHz, 1 mA, trimmed code
# ==============================================================================
from benches import ldo

LOAD = 1e-3

# KLU breaks .noise, so the trim search runs on the sparse solver too
SOLVER = ".options sparse\n"


def main():
    run = ldo.Run.from_environment()
    text = ldo.quiet_netlist(run, SOLVER)
    outputs, code, control = ldo.trimmed_start(run, text)
    control += [f"alter iload dc={LOAD}"]
    control += ["noise v(vout) vdd dec 20 100 1meg", "setplot noise2", "let vn_uvrms = onoise_total*1e6", "print vn_uvrms"]
    found = ldo.values(ldo.ngspice(run, "noise", control, text), ["vout_trimmed", "vn_uvrms"], "noise")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    ldo.report({"code": code, "vn_uvrms": found["vn_uvrms"]})


if __name__ == "__main__":
    ldo.main(main, "noise")
