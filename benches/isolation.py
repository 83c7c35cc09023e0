# ==============================================================================
# isolation.py  each rail's events seen on the other rail
# ==============================================================================
from benches import ldo
from benches.measure import MeasureError, read_table, window_peak

# supply network of the package and board
PIN_OHMS = 1.0
PIN_HENRIES = 1e-9
DAMPING_OHMS = 100.0
PIN_FLOOR = 1.6
MOST_CURRENT = 10e-3

STANDING_OHMS = 1.2e3
STEP = 5e-3
STEP_EDGE = 100e-9
LOGIC_EDGE = 1e-9
BASELINE = 1e-6

# event times; each window runs from its edge to the next one
RF_LOAD_UP, RF_LOAD_DOWN = 5e-6, 20e-6
SYN_LOAD_UP, SYN_LOAD_DOWN = 35e-6, 50e-6
RF_OFF, RF_ON = 65e-6, 80e-6
RF_TRIM_ZERO, RF_TRIM_FULL, RF_TRIM_BACK = 95e-6, 100e-6, 115e-6
STOP = 130e-6

EVENTS = {
    "rf_load": ("victim_syn", [(RF_LOAD_UP, RF_LOAD_DOWN), (RF_LOAD_DOWN, SYN_LOAD_UP)]),
    "syn_load": ("victim_rf", [(SYN_LOAD_UP, SYN_LOAD_DOWN), (SYN_LOAD_DOWN, RF_OFF)]),
    "rf_enable": ("victim_syn", [(RF_OFF, RF_ON), (RF_ON, RF_TRIM_ZERO)]),
    "rf_trim": ("victim_syn", [(RF_TRIM_ZERO, RF_TRIM_FULL), (RF_TRIM_FULL, RF_TRIM_BACK), (RF_TRIM_BACK, STOP)]),
}


def source_volts(vdd):
    """The bench's source, raised so that the pins stay at or above the floor with both rails at 5 mA."""
    return max(vdd, PIN_FLOOR + 2 * PIN_OHMS * MOST_CURRENT)


def supply_lines(vdd):
    """Source on the board, then 1 Ohm and 1 nH to each pin.

    The macro's VSS pin is the simulator's ground and the board's ground is node board, so the
    victims read against the pin directly. With the board as ground, ngspice stopped within the
    first nanosecond of the transient (timestep too small at the VSS pin) at one corner or
    another. Each inductor is damped by a parallel 100 Ohm, which acts above 16 GHz only.
    The enable drivers and trim sources sit on the macro's ground, as the logic that drives them.
    """
    return f"""vdd     vdd     board   dc {vdd}
rvdd    vdd     vdd_l   {PIN_OHMS}
lvdd    vdd_l   vdd_pin {PIN_HENRIES}
rdvdd   vdd_l   vdd_pin {DAMPING_OHMS}
rvss    board   vss_l   {PIN_OHMS}
lvss    vss_l   0       {PIN_HENRIES}
rdvss   vss_l   0       {DAMPING_OHMS}
"""


def steps(points):
    """pwl through (time, level) points, each change taking its edge time."""
    words, level = ["0", f"{points[0][1]:g}"], points[0][1]
    for time, new, edge in points[1:]:
        words += [f"{time:.10g}", f"{level:g}", f"{time + edge:.10g}", f"{new:g}"]
        level = new
    return f"pwl({' '.join(words)})"


def load_wave(up, down):
    return steps([(0, 0), (up, STEP, STEP_EDGE), (down, 0, STEP_EDGE)])


def rf_waves(code, vdd):
    """The RF rail's events: its load step, an enable edge each way, and trim steps code -> 0 -> 15 -> 0."""
    waves = {"iload": load_wave(RF_LOAD_UP, RF_LOAD_DOWN),
             "ven": steps([(0, vdd), (RF_OFF, 0, LOGIC_EDGE), (RF_ON, vdd, LOGIC_EDGE)])}
    for bit in range(4):
        first = vdd if code >> bit & 1 else 0
        waves[f"vt{bit}"] = steps([(0, first), (RF_TRIM_ZERO, 0, LOGIC_EDGE), (RF_TRIM_FULL, vdd, LOGIC_EDGE),
                                   (RF_TRIM_BACK, 0, LOGIC_EDGE)])
    return waves


def circuit(run, code=0):
    waves = {"": rf_waves(code, run.vdd), "_syn": {"iload": load_wave(SYN_LOAD_UP, SYN_LOAD_DOWN)}}
    return ldo.macro_netlist(run, supply_lines(run.vdd), pins=("vdd_pin", "0"), waves=waves)


def peaks(columns):
    """Largest deviation of the victim over each event's windows, in mV: its size and its sign."""
    times, named = columns[0], dict(zip(("victim_rf", "victim_syn", "pins"), columns[1:]))
    found = {}
    for event, (victim, windows) in EVENTS.items():
        readings = [window_peak(times, named[victim], start, stop, BASELINE) for start, stop in windows]
        worst = max(readings, key=abs) * 1e3
        found[f"{event}_mv"], found[f"{event}_signed_mv"] = abs(worst), worst
    return found


def main():
    run = ldo.Run.from_environment()
    source = source_volts(run.vdd)

    # the trim search fixes the RF code that the trim waves start from
    # With the supply's inductors only gmin at 1e-15 S (the tool notes' bound) finds the operating
    # point at slow; shunts of 1e15 to 1e16 Ohm did not. VREF's level moves by about a millivolt
    # with it, and the rows judge moves of VOUT about its own level
    outputs, codes, control = ldo.trimmed_macro(run, circuit(run), options=["option gmin=1e-15"])
    text = circuit(run, codes[""])
    control += [f"alter vdd dc={source}", f"alter rload resistance={STANDING_OHMS}",
                f"alter rload_syn resistance={STANDING_OHMS}", "alter iload dc=0", "alter iload_syn dc=0",
                "save v(vout) v(vout_syn) v(vdd_pin)", f"tran 5n {STOP} 0 20n",
                "wrdata isolation.txt v(vout) v(vout_syn) v(vdd_pin)"]
    found = ldo.values(ldo.ngspice(run, "isolation", control, text), ["vout_trimmed", "vout_syn_trimmed"], "isolation")
    for suffix in codes:
        ldo.check_same_circuit(outputs[suffix][codes[suffix]], found[f"vout{suffix}_trimmed"], codes[suffix])

    try:
        columns = read_table(run.folder / "isolation.txt", 3)
        figures = peaks(columns)
    except MeasureError as error:
        raise ldo.BenchError(f"isolation: {error}") from None
    ldo.report({"code": codes[""], "code_syn": codes["_syn"], "source_v": source, "pin_min_v": min(columns[3])}
               | figures)


if __name__ == "__main__":
    ldo.main(main, "isolation")
