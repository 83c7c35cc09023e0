# ==============================================================================
# wake.py  wake of one rail, the other enabled at 5 mA
# ==============================================================================
from benches import ldo
from benches.measure import MeasureError, edge_time, read_table, settle_time
from model.trim import TARGET_VOLTS

LOAD_OHMS = 1.2e3
OTHER_LOAD = 5e-3
STOP = 12e-6
SETTLE_BAND = 0.01
TAIL = 0.5e-6


def main():
    run = ldo.Run.from_environment()
    rail, other = run.rail, ldo.other(run.rail)
    s, vref = rail.suffix, f"v({ldo.inner(run, rail, 'vref')})"
    text = ldo.macro_netlist(run, woken=rail)
    # a 1e16 Ohm shunt on every node (1e-16 S, a three-thousandth of a tap's conductance at slow)
    outputs, codes, control = ldo.trimmed_macro(run, text, options=["option rshunt=1e16"])
    code = codes[s]

    # final value: operating point with EN high, same conditions as the transient
    control += [f"alter iload{other.suffix} dc={OTHER_LOAD}", f"alter iload{s} dc=0",
                f"alter rload{s} resistance={LOAD_OHMS}", "op",
                f"let vout_final = v(vout{s})", "print vout_final", f"let vref_final = {vref}", "print vref_final"]

    # transient from power-down: the initial point has EN low and the reference settled
    control += [f"alter ven{s} dc=0", f"save v(vout{s}) v(en{s}) {vref}", f"tran 2n {STOP} 0 5n",
                f"wrdata wake.txt v(vout{s}) v(en{s}) {vref}"]
    found = ldo.values(ldo.ngspice(run, "wake", control, text), [f"vout{s}_trimmed", "vout_final", "vref_final"],
                       "wake")
    ldo.check_same_circuit(outputs[s][code], found[f"vout{s}_trimmed"], code)

    try:
        times, vout, enable, vref_wave = read_table(run.folder / "wake.txt", 3)
        edge = edge_time(times, enable, run.vdd / 2, rising=True)
        settle = settle_time(times, vout, found["vout_final"], SETTLE_BAND * found["vout_final"], edge)
    except MeasureError as error:
        raise ldo.BenchError(f"wake waveform: {error}") from None

    tail = [value for time, value in zip(times, vout) if time >= times[-1] - TAIL]
    vout_end = sum(tail) / len(tail)
    kick = max((value - vref_wave[0] for value in vref_wave), key=abs)
    ldo.report({
        "code": code,
        "other_code": codes[other.suffix],
        "vout_final": found["vout_final"],
        "settle_us": settle * 1e6,
        "vout_end": vout_end,
        "vout_err_mv": max(abs(vout_end - TARGET_VOLTS), abs(found["vout_final"] - TARGET_VOLTS)) * 1e3,
        "vref_kick_mv": kick * 1e3,
        "vref_shift_mv": (vref_wave[-1] - vref_wave[0]) * 1e3,
    })


if __name__ == "__main__":
    ldo.main(main, "wake")
