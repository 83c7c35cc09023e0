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
