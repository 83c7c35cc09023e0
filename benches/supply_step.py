# ==============================================================================
# supply_step.py  supply edges between 1.6 and 1.95 V while enabled
# ==============================================================================
from benches import ldo
from model.trim import TARGET_VOLTS

LOAD = 1e-3
STEP_AT = 20e-6
STEP_RISE = 1e-6
STOP = 220e-6
LOW, HIGH = 1.6, 1.95

# line transients: up at EDGE_UP, down at EDGE_DOWN, each edge in 100 ns or 1 us, at 0 and 5 mA
EDGE_UP, EDGE_DOWN, EDGE_STOP = 5e-6, 25e-6, 45e-6
EDGES = {"100ns": 100e-9, "1us": 1e-6}
LOADS = {"0ma": 0.0, "5ma": 5e-3}
MEASURED = ("up_base", "up_high", "up_low", "down_base", "down_high", "down_low")


def circuit(run):
    return ldo.includes(run) + ldo.SOLVER + f"""
* macro supply: 1.6 V, then 1.95 V in 1 us, at every corner
vdd   vdd   0 dc {run.vdd} pwl(0 {LOW} {STEP_AT} {LOW} {STEP_AT + STEP_RISE} {HIGH})

* EN and TRIM from the always-on logic supply at the corner's level
ven   en    0 dc 0
""" + ldo.TRIM_PINS + ldo.rail_under_test(run.rail)


def step_lines(code, label, vdd):
    """One transient at a code; deviations are taken from the settled start at 1.6 V."""
    return ldo.code_lines(code, vdd) + [
        f"tran 20n {STOP} 0 100n",
        "let vref_deviation = v(xdut.vref) - v(xdut.vref)[0]",
        "let vout_deviation = v(vout) - v(vout)[0]",
        "let body_margin = v(xdut.xvref.vmid) - v(xdut.pw)",
        f"let vref_{label}step_mv = 1e3*vecmax(abs(vref_deviation))",
        f"let vout_{label}step_mv = 1e3*vecmax(abs(vout_deviation))",
        f"let pw_margin_{label}mv = 1e3*vecmin(body_margin)",
        f"print vref_{label}step_mv vout_{label}step_mv pw_margin_{label}mv",
    ]


def edge_move(base, high, low):
    """The larger excursion from base, with its sign."""
    if not low <= high:
        raise ldo.BenchError(f"the record's low {low:.6f} V lies above its high {high:.6f} V")
    return high - base if high - base >= base - low else low - base


def edge_lines(rise, load, label):
    """Both supply edges at one slew and load: VOUT's peak moves from its settled level before each
    edge, and its largest distance from 1.2 V over the whole record."""
    points = [0, LOW, EDGE_UP, LOW, EDGE_UP + rise, HIGH, EDGE_DOWN, HIGH, EDGE_DOWN + rise, LOW]
    return [
        f"alter iload dc={load}", f"alter @vdd[pwl] = [ {' '.join(f'{point:.10g}' for point in points)} ]",
        f"tran 5n {EDGE_STOP} 0 20n",
        f"meas tran up_base_{label} avg v(vout) from={EDGE_UP - 1e-6:g} to={EDGE_UP:g}",
        f"meas tran down_base_{label} avg v(vout) from={EDGE_DOWN - 1e-6:g} to={EDGE_DOWN:g}",
        f"meas tran up_high_{label} max v(vout) from={EDGE_UP:g} to={EDGE_DOWN:g}",
        f"meas tran up_low_{label} min v(vout) from={EDGE_UP:g} to={EDGE_DOWN:g}",
        f"meas tran down_high_{label} max v(vout) from={EDGE_DOWN:g} to={EDGE_STOP:g}",
        f"meas tran down_low_{label} min v(vout) from={EDGE_DOWN:g} to={EDGE_STOP:g}",
        f"let window_{label}_mv = 1e3*vecmax(abs(v(vout) - {TARGET_VOLTS}))",
        *(f"let {name}_{label}_v = {name}_{label}" for name in MEASURED),
        "print " + " ".join(f"{name}_{label}_v" for name in MEASURED) + f" window_{label}_mv",
    ]


def main():
    run = ldo.Run.from_environment()
    text = circuit(run)
    outputs, code, control = ldo.trimmed_start(run, text)
    control += [f"alter iload dc={LOAD}", "save v(vout) v(xdut.vref) v(xdut.xvref.vmid) v(xdut.pw)"]

    # trimmed code, then the two ends of the ladder (code 15 takes the tap at VSS, code 0 the one nearest M2's source)
    runs = {"": code, "c15_": 15, "c0_": 0}
    for label, each in runs.items():
        control += step_lines(each, label, run.vdd)
    names = [f"{kind}_{label}{unit}" for label in runs
             for kind, unit in (("vref", "step_mv"), ("vout", "step_mv"), ("pw_margin", "mv"))]

    # line transients at the trimmed code, both directions
    control += ldo.code_lines(code, run.vdd)
    labels = [f"{edge}_{load}" for edge in EDGES for load in LOADS]
    for edge, rise in EDGES.items():
        for load, amps in LOADS.items():
            control += edge_lines(rise, amps, f"{edge}_{load}")
    edge_names = [f"{name}_{label}_v" for label in labels for name in MEASURED]
    names += [f"window_{label}_mv" for label in labels]

    found = ldo.values(ldo.ngspice(run, "supply_step", control, text), ["vout_trimmed"] + names + edge_names,
                       "supply_step")
    ldo.check_same_circuit(outputs[code], found["vout_trimmed"], code)
    moves = {f"{way}_{label}_mv": 1e3 * edge_move(*(found[f"{way}_{name}_{label}_v"] for name in ("base", "high", "low")))
             for label in labels for way in ("up", "down")}
    windows = {edge: max(found[f"window_{edge}_{load}_mv"] for load in LOADS) for edge in EDGES}
    ldo.report({"code": code} | {name: found[name] for name in names} | moves
               | {f"window_{edge}_mv": value for edge, value in windows.items()})


if __name__ == "__main__":
    ldo.main(main, "supply_step")
