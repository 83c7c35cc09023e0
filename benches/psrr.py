# ==============================================================================
# psrr.py  supply rejection at 100 kHz, 1 mA, trimmed code
# ==============================================================================
from benches import ldo
from model.trim import pick_code

LOAD = 1e-3


def main():
    run = ldo.Run.from_environment()
    text = ldo.quiet_netlist(run)
    outputs = ldo.trim_search(run, circuit=text)
    code = pick_code(outputs)

    control = ldo.trimmed_lines(code)
    control += [f"option temp={run.temp}", f"alter vdd dc={run.vdd}", f"alter ven dc={run.vdd}", f"alter iload dc={LOAD}"]
    control += ldo.code_lines(code, run.vdd)
    control += ["op", "let vout_v = v(vout)", "print vout_v",
                "ac lin 1 100k 100k", "let psrr_db = -db(v(vout))", "print psrr_db"]
    found = ldo.values(ldo.ngspice(run, "psrr", control, text), ["vout_trimmed", "vout_v", "psrr_db"], "psrr")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    ldo.report({"code": code, "vout_v": found["vout_v"], "psrr_db": found["psrr_db"]})


if __name__ == "__main__":
    ldo.main(main, "psrr")
