# ==============================================================================
# measure.py  readings taken from ngspice output
# ==============================================================================
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(RuntimeError):
    """A reading that can't be taken: the run failed or its output is not what was asked for."""


def read_values(text, names):
    """{name: value} from lines 'name = number'; each name must stand exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not lines:
            raise MeasureError(f"ngspice printed no value of {name}")
        if len(lines) > 1:
            raise MeasureError(f"ngspice printed {name} {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise MeasureError(f"{name} = {lines[0]} is not a number")
        value = float(lines[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {lines[0]} is not finite")
        found[name] = value
    return found


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale: time first, then the given columns."""
    rows = []
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no waveform file: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path} line {number} is not {columns + 1} numbers: {line[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a waveform")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise from row to row")
    return [list(column) for column in zip(*rows)]


def _checked(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs as many values as times, and at least two")
    if not all(math.isfinite(x) for x in (*times, *values)):
        raise MeasureError("a waveform holds a value that is not finite")


def edge_time(times, values, level, rising=True):
    """First time the waveform crosses level in the given direction, interpolated."""
    _checked(times, values)
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the waveform never {'rises' if rising else 'falls'} through {level:g}")


def settle_time(times, values, final, band, start):
    """Time from start until the waveform enters |v - final| <= band for good.

    The record must end inside the band, well after it last left it, or the
    settling is undecided and the reading fails.
    """
    _checked(times, values)
    if not band > 0:
        raise MeasureError(f"settling band {band!r} must be positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record {times[0]:g}..{times[-1]:g} s")
    if abs(values[-1] - final) > band:
        raise MeasureError(f"the waveform ends {values[-1] - final:+.4g} from its final value, outside the band {band:g}")

    entered = start
    for index in range(len(times) - 1, 0, -1):
        if times[index - 1] < start:
            break
        before, after = values[index - 1] - final, values[index] - final
        if abs(before) > band:
            edge = band if before > 0 else -band
            share = (edge - before) / (after - before)
            entered = times[index - 1] + share * (times[index] - times[index - 1])
            break
    if times[-1] - entered < 0.1 * (entered - start):
        raise MeasureError("the record ends too soon after the waveform entered its band to call it settled")
    return entered - start


def read_complex_table(path, vectors):
    """Frequency and complex vectors of a wrdata file of an AC plot (real, imaginary column pairs)."""
    columns = read_table(path, 2 * vectors)
    pairs = [[complex(real, imaginary) for real, imaginary in zip(columns[1 + 2 * index], columns[2 + 2 * index])]
             for index in range(vectors)]
    return columns[0], *pairs


def tian_return_ratio(voltage_run, current_run):
    """Return ratio at each frequency from Tian's two injections at one break.

    Each run is (v, i) at the break node: v its voltage and i the current of
    the series probe source, whose plus node is the break node; the shunt
    source injects into the break node. Positive for negative feedback.
    """
    (v_voltage, i_voltage), (v_current, i_current) = voltage_run, current_run
    lengths = {len(v_voltage), len(i_voltage), len(v_current), len(i_current)}
    if len(lengths) != 1 or not lengths.pop():
        raise MeasureError("the probe runs hold unequal or empty vectors")
    ratio = []
    for v_v, i_v, v_i, i_i in zip(v_voltage, i_voltage, v_current, i_current):
        if not all(math.isfinite(part) for value in (v_v, i_v, v_i, i_i) for part in (value.real, value.imag)):
            raise MeasureError("a probe reading is not finite")
        determinant = 2 * (i_v * v_i - v_v * i_i) + v_v + i_i
        if determinant == 0 or determinant == 1:
            raise MeasureError("the probe readings give no return ratio")
        ratio.append(-1 / (1 - 1 / determinant))
    return ratio


def unwrapped_degrees(values):
    """Phase in degrees, continuous from point to point, the first point in (-180, 180]."""
    phases = [math.degrees(math.atan2(value.imag, value.real)) for value in values]
    for index in range(1, len(phases)):
        phases[index] -= 360 * round((phases[index] - phases[index - 1]) / 360)
    return phases


def loop_margins(frequencies, loop):
    """(unity-gain frequency, phase margin in degrees, gain margin in dB) of a return ratio.

    The phase margin is the least over every unity crossing and the frequency is
    the highest crossing. The gain margin is the least over every -180 degree
    crossing, or the margin at the top frequency where the phase never gets there.
    """
    if len(frequencies) != len(loop) or len(loop) < 2:
        raise MeasureError("a loop gain needs as many values as frequencies, and at least two")
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise MeasureError("a frequency is not a finite positive number")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequency does not rise from point to point")
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) and value != 0 for value in loop):
        raise MeasureError("a loop gain value is zero or not finite")

    gain = [20 * math.log10(abs(value)) for value in loop]
    phase = unwrapped_degrees(loop)
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain's phase at {frequencies[0]:g} Hz is {phase[0]:.1f} degrees: "
                           "not negative feedback, or the probe is reversed")

    def between(index, share, values):
        return values[index] + share * (values[index + 1] - values[index])

    crossings, gain_margins = [], []
    for index in range(len(loop) - 1):
        if (gain[index] >= 0) != (gain[index + 1] >= 0):
            share = gain[index] / (gain[index] - gain[index + 1])
            frequency = frequencies[index] * (frequencies[index + 1] / frequencies[index]) ** share
            crossings.append((frequency, 180 + between(index, share, phase)))
        if (phase[index] > -180) != (phase[index + 1] > -180):
            share = (phase[index] + 180) / (phase[index] - phase[index + 1])
            gain_margins.append(-between(index, share, gain))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity")
    return (max(frequency for frequency, _ in crossings), min(margin for _, margin in crossings),
            min(gain_margins) if gain_margins else -gain[-1])


def peak_deviation(times, values, final, start):
    """Largest deviation from final after start, with its sign."""
    _checked(times, values)
    after = [value - final for time, value in zip(times, values) if time >= start]
    if not after:
        raise MeasureError(f"the record holds no sample after {start:g} s")
    return max(after, key=abs)


def window_peak(times, values, start, stop, before):
    """Largest deviation, with its sign, in start <= t < stop from the mean over the span before start."""
    _checked(times, values)
    if not (before > 0 and times[0] <= start - before and start < stop <= times[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s after {before:g} s of baseline lies outside "
                           f"the record {times[0]:g}..{times[-1]:g} s")
    baseline = [value for time, value in zip(times, values) if start - before <= time < start]
    inside = [value for time, value in zip(times, values) if start <= time < stop]
    if len(baseline) < 2 or len(inside) < 2:
        raise MeasureError(f"too few samples around {start:g} s to read a peak")
    level = sum(baseline) / len(baseline)
    return max((value - level for value in inside), key=abs)
