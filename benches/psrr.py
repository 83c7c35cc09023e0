# ==============================================================================
# psrr.py  supply rejection at 100 kHz, 1 mA, trimmed code
# ==============================================================================
from benches import ldo

LOAD = 1e-3


def main():
    run = ldo.Run.from_environment()
    text = ldo.quiet_netlist(run)
    outputs, code, control = ldo.trimmed_start(run, text)
    control += [f"alter iload dc={LOAD}"]
    control += ["op", "let vout_v = v(vout)", "print vout_v",
                "ac lin 1 100k 100k", "let psrr_db = -db(v(vout))", "print psrr_db",
                "ac dec 10 10 100meg", "wrdata psrr.txt v(vout)"]
    found = ldo.values(ldo.ngspice(run, "psrr", control, text), ["vout_trimmed", "vout_v", "psrr_db"], "psrr")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    ldo.report({"code": code, "vout_v": found["vout_v"], "psrr_db": found["psrr_db"]})


if __name__ == "__main__":
    ldo.main(main, "psrr")
