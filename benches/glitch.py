# ==============================================================================
# glitch.py  short low pulses on EN and the rail's recovery
# ==============================================================================
from benches import ldo
from benches.measure import MeasureError, read_table, settle_time

LOAD_OHMS = 1.2e3
CODE = 8
WIDTHS_NS = (2, 3, 4, 5, 6, 8, 10, 20, 50)
FIRST = 5e-6
SPACING = 15e-6
EDGE = 0.2e-9
BASELINE = 1e-6
SETTLE_BAND = 0.01


def glitch_starts():
    return [FIRST + index * SPACING for index in range(len(WIDTHS_NS))]


def enable_wave(vdd):
    """EN high, pulled low once for each width, SPACING apart."""
    words = ["0", f"{vdd:g}"]
    for start, width in zip(glitch_starts(), WIDTHS_NS):
        end = start + width * 1e-9
        words += [f"{start:.10g}", f"{vdd:g}", f"{start + EDGE:.10g}", "0", f"{end:.10g}", "0", f"{end + EDGE:.10g}", f"{vdd:g}"]
    return f"[ {' '.join(words)} ]"


def recoveries(times, vout):
    """For each glitch: VOUT's lowest point and the time from the end of the pulse until VOUT is back
    within 1% of its level before the pulse, for good, before the next pulse."""
    found = {}
    stops = glitch_starts()[1:] + [times[-1]]
    for start, width, stop in zip(glitch_starts(), WIDTHS_NS, stops):
        end = start + width * 1e-9 + EDGE
        before = [value for time, value in zip(times, vout) if start - BASELINE <= time < start]
        span = [(time, value) for time, value in zip(times, vout) if start <= time < stop]
        if len(before) < 2 or len(span) < 2:
            raise MeasureError(f"too few samples around the {width} ns pulse")
        level = sum(before) / len(before)
        span_times, span_values = zip(*span)
        found[f"recovery_{width}ns_us"] = settle_time(list(span_times), list(span_values), level,
                                                      SETTLE_BAND * level, end) * 1e6
        found[f"dip_{width}ns_v"] = min(span_values)
    return found


def main():
    run = ldo.Run.from_environment()
    stop = glitch_starts()[-1] + SPACING
    control = ldo.code_lines(CODE, run.vdd) + [
        "alter iload dc=0", f"alter rload resistance={LOAD_OHMS}", f"alter ven dc={run.vdd}",
        f"alter @ven[pwl] = {enable_wave(run.vdd)}",
        "save v(vout)", f"tran 1n {stop:g} 0 5n", "wrdata glitch.txt v(vout)"]
    ldo.ngspice(run, "glitch", control)
    try:
        times, vout = read_table(run.folder / "glitch.txt", 1)
        found = recoveries(times, vout)
    except MeasureError as error:
        raise ldo.BenchError(f"glitch: {error}") from None
    worst = max(value for name, value in found.items() if name.startswith("recovery"))
    ldo.report({"recovery_us": worst} | found)


if __name__ == "__main__":
    ldo.main(main, "glitch")
