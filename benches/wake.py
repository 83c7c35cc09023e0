# ==============================================================================
# wake.py  wake bench: trim, final value, transient from power-down
# ==============================================================================
from benches import ldo
from benches.measure import MeasureError, edge_time, read_table, settle_time
from model.trim import TARGET_VOLTS

LOAD_OHMS = 1.2e3
STOP = 12e-6
SETTLE_BAND = 0.01
TAIL = 0.5e-6


def main():
    run = ldo.Run.from_environment()
    outputs, code, control = ldo.trimmed_start(run)

    # final value: operating point with EN high, same conditions as the transient
    control += ["alter iload dc=0", f"alter rload resistance={LOAD_OHMS}", "op", "let vout_final = v(vout)", "print vout_final",
                "let vref_final = v(xdut.vref)", "print vref_final"]

    # transient from power-down: the initial point has EN low and the reference settled
    control += ["alter ven dc=0", "save v(vout) v(en) v(xdut.vref)", f"tran 2n {STOP} 0 5n",
                "wrdata wake.txt v(vout) v(en) v(xdut.vref)"]
    text = ldo.ngspice(run, "wake", control)
    found = ldo.values(text, ["vout_trimmed", "vout_final", "vref_final"], "wake")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)

    try:
        times, vout, enable, vref = read_table(run.folder / "wake.txt", 3)
        edge = edge_time(times, enable, run.vdd / 2, rising=True)
        settle = settle_time(times, vout, found["vout_final"], SETTLE_BAND * found["vout_final"], edge)
    except MeasureError as error:
        raise ldo.BenchError(f"wake waveform: {error}") from None

    tail = [value for time, value in zip(times, vout) if time >= times[-1] - TAIL]
    vout_end = sum(tail) / len(tail)
    kick = max((value - vref[0] for value in vref), key=abs)
    ldo.report({
        "code": code,
        "vout_final": found["vout_final"],
        "settle_us": settle * 1e6,
        "vout_end": vout_end,
        "vout_err_mv": max(abs(vout_end - TARGET_VOLTS), abs(found["vout_final"] - TARGET_VOLTS)) * 1e3,
        "vref_kick_mv": kick * 1e3,
        "vref_shift_mv": (vref[-1] - vref[0]) * 1e3,
    })


if __name__ == "__main__":
    ldo.main(main, "wake")
