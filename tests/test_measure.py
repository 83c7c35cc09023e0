# ==============================================================================
# test_measure.py  readings from ngspice output
# ==============================================================================
import math

import pytest

from benches.measure import MeasureError, edge_time, loop_margins, peak_deviation, read_complex_table, read_table, \
    read_values, settle_time, tian_return_ratio, window_peak


def exponential(tau=1e-6, start=1e-6, final=1.2, stop=20e-6, step=1e-9, above=False):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = []
    for time in times:
        left = 1.0 if time < start else math.exp(-(time - start) / tau)
        values.append(final * (1 + left) if above else final * (1 - left))
    return times, values


def test_settle_known_answer():
    times, values = exponential()
    assert settle_time(times, values, 1.2, 0.012, 1e-6) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)


def test_settle_from_above_same_answer():
    times, values = exponential(above=True)
    assert settle_time(times, values, 1.2, 0.012, 1e-6) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)


def test_settle_takes_last_exit_of_ringing():
    times = [index * 1e-8 for index in range(2001)]
    values = [1.2 + 0.05 * math.exp(-time / 3e-6) * math.cos(2 * math.pi * time / 1e-6) for time in times]
    settled = settle_time(times, values, 1.2, 0.012, 0.0)
    assert all(abs(value - 1.2) <= 0.012 for time, value in zip(times, values) if time > settled + 1e-8)
    assert any(abs(value - 1.2) > 0.012 for time, value in zip(times, values) if settled - 3e-7 < time <= settled)


def test_settle_counts_from_start():
    times, values = exponential(start=2e-6)
    assert settle_time(times, values, 1.2, 0.012, 2e-6) == pytest.approx(math.log(100) * 1e-6, rel=1e-3)
    assert settle_time(times, values, 1.2, 0.012, 1e-6) == pytest.approx(math.log(100) * 1e-6 + 1e-6, rel=1e-3)


def test_settle_unsettled_record_fails():
    times, values = exponential(tau=5e-6, stop=10e-6)
    with pytest.raises(MeasureError):
        settle_time(times, values, 1.2, 0.012, 1e-6)


def test_settle_garbled_fails():
    times, values = exponential()
    with pytest.raises(MeasureError):
        settle_time(times[:-1], values, 1.2, 0.012, 1e-6)
    values[5] = math.nan
    with pytest.raises(MeasureError):
        settle_time(times, values, 1.2, 0.012, 1e-6)
    with pytest.raises(MeasureError):
        settle_time([], [], 1.2, 0.012, 0.0)


def test_edge_direction():
    times = [index * 1e-9 for index in range(100)]
    pulse = [0.0 if 10 <= index < 60 else 1.8 for index in range(100)]
    pulse = [1.8 - value for value in pulse]
    assert edge_time(times, pulse, 0.9, rising=True) == pytest.approx(10e-9, abs=1e-9)
    assert edge_time(times, pulse, 0.9, rising=False) == pytest.approx(60e-9, abs=1e-9)


def test_edge_absent_fails():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(MeasureError):
        edge_time(times, [0.0, 0.1, 0.2], 0.9)


def test_read_values():
    text = "Circuit: x\nvout_c3 = 1.19876e+00\nivdd = -2.5e-05\n"
    assert read_values(text, ["vout_c3", "ivdd"]) == {"vout_c3": 1.19876, "ivdd": -2.5e-05}


@pytest.mark.parametrize("text", ["", "vout = nan\n", "vout = 1.2\nvout = 1.3\n", "vout = 1,2\n", "vout = failed\n"])
def test_read_values_garbled_fails(text):
    with pytest.raises(MeasureError):
        read_values(text, ["vout"])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    assert read_table(path, 2) == [[0.0, 1e-9], [1.0, 1.5], [2.0, 2.5]]
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5\n")
    with pytest.raises(MeasureError):
        read_table(path, 2)
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", 2)


def two_pole_loop(frequencies, corner=10e6, dominant=100.0):
    """A0 / ((1 + s/p1) (1 + s/a)^2) with p1 far below the crossing, scaled for a 45 degree margin."""
    pole = 2 * math.pi * corner
    crossing = pole * math.tan(math.radians(22.5))
    gain = crossing * (1 + (crossing / pole) ** 2) / (2 * math.pi * dominant)
    return [gain / ((1 + 1j * f / dominant) * (1 + 1j * 2 * math.pi * f / pole) ** 2) for f in frequencies]


FREQUENCIES = [10 ** (1 + index / 40) for index in range(321)]
TANGENT = math.tan(math.radians(22.5))


def test_loop_margins_known_answer():
    ugf, phase, gain = loop_margins(FREQUENCIES, two_pole_loop(FREQUENCIES))
    assert ugf == pytest.approx(10e6 * TANGENT, rel=5e-3)
    assert phase == pytest.approx(45.0, abs=0.2)
    assert gain == pytest.approx(-20 * math.log10(TANGENT * (1 + TANGENT ** 2) / 2), abs=0.05)


def bumped_loop(frequencies, first=80.0, later=20.0):
    """Crosses unity at 1 MHz with margin first, then a peak above unity from 4.13 to 6.05 MHz with later."""
    loop = []
    for f in frequencies:
        decade = math.log10(f)
        if f <= 2e6:
            gain = 40 - 20 * (decade - 4)
        else:
            gain = -6 + 12 * math.exp(-((decade - math.log10(5e6)) / 0.1) ** 2)
        phase = -10 - (170 - first) * min(max(decade - 4, 0), 1) \
            - (first - later) * min(max((decade - math.log10(2e6)) / math.log10(1.5), 0), 1)
        loop.append(10 ** (gain / 20) * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))))
    return loop


def test_loop_margins_take_least_phase_over_crossings():
    ugf, phase, _ = loop_margins(FREQUENCIES, bumped_loop(FREQUENCIES))
    assert phase == pytest.approx(20.0, abs=0.5)
    assert ugf == pytest.approx(5e6 * 10 ** (0.1 * math.sqrt(math.log(2))), rel=0.02)
    ugf_low, phase_low, _ = loop_margins(FREQUENCIES[:205], bumped_loop(FREQUENCIES[:205]))
    assert ugf_low == pytest.approx(1e6, rel=1e-3)
    assert phase_low == pytest.approx(80.0, abs=0.5)
    _, phase, _ = loop_margins(FREQUENCIES, bumped_loop(FREQUENCIES, first=30.0, later=70.0))
    assert phase == pytest.approx(30.0, abs=0.5)


def test_loop_margins_reversed_loop_fails():
    with pytest.raises(MeasureError):
        loop_margins(FREQUENCIES, [-value for value in two_pole_loop(FREQUENCIES)])


@pytest.mark.parametrize("garble", ["no_crossing", "nan", "short", "falling"])
def test_loop_margins_garbled_fails(garble):
    frequencies, loop = list(FREQUENCIES), two_pole_loop(FREQUENCIES)
    if garble == "no_crossing":
        loop = [value * 1e-9 for value in loop]
    elif garble == "nan":
        loop[100] = complex(math.nan, 0)
    elif garble == "short":
        loop = loop[:-1]
    elif garble == "falling":
        frequencies = frequencies[::-1]
    with pytest.raises(MeasureError):
        loop_margins(frequencies, loop)


def probe_runs(gain, driver, load):
    """Tian probe readings at a break between a driver (-gain Vy, series driver) and a load to ground."""
    total = driver + load + gain * load
    voltage_run = ([(gain * load + driver) / total], [-1 / total])
    current_run = ([driver * load / total], [driver / total])
    return voltage_run, current_run


def test_tian_known_answer():
    voltage_run, current_run = probe_runs(100.0, 1e3, 3e3)
    assert tian_return_ratio(voltage_run, current_run)[0] == pytest.approx(75.0)
    voltage_run, current_run = probe_runs(50 * (1 - 1j), 2e3 + 1e3j, 2e3 - 1e3j)
    expected = 50 * (1 - 1j) * (2e3 - 1e3j) / 4e3
    assert tian_return_ratio(voltage_run, current_run)[0] == pytest.approx(expected)


def test_tian_runs_swapped_give_another_answer():
    voltage_run, current_run = probe_runs(100.0, 1e3, 3e3)
    assert tian_return_ratio(current_run, voltage_run)[0] != pytest.approx(75.0, rel=0.1)


def test_tian_garbled_fails():
    voltage_run, current_run = probe_runs(100.0, 1e3, 3e3)
    with pytest.raises(MeasureError):
        tian_return_ratio(voltage_run, ([], []))
    with pytest.raises(MeasureError):
        tian_return_ratio(voltage_run, ([complex(math.nan, 0)], current_run[1]))


def test_read_complex_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 10 1.0 -2.0 3e-6 4e-6\n 20 0.5 -1.0 1e-6 2e-6\n")
    frequencies, first, second = read_complex_table(path, 2)
    assert frequencies == [10.0, 20.0]
    assert first == [1 - 2j, 0.5 - 1j]
    assert second == [3e-6 + 4e-6j, 1e-6 + 2e-6j]
    path.write_text(" 10 1.0 -2.0 3e-6\n 20 0.5 -1.0 1e-6\n")
    with pytest.raises(MeasureError):
        read_complex_table(path, 2)


def test_peak_deviation_keeps_sign_and_start():
    times = [index * 1e-7 for index in range(100)]
    values = [1.2 - 0.05 if index == 10 else 1.2 + 0.11 if index == 30 else 1.2 for index in range(100)]
    assert peak_deviation(times, values, 1.2, 2e-6) == pytest.approx(0.11)
    assert peak_deviation(times, values, 1.2, 0.0) == pytest.approx(0.11)
    values[10] = 1.2 - 0.2
    assert peak_deviation(times, values, 1.2, 0.0) == pytest.approx(-0.2)
    assert peak_deviation(times, values, 1.2, 2e-6) == pytest.approx(0.11)


def test_peak_deviation_garbled_fails():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(MeasureError):
        peak_deviation(times, [1.2, 1.3], 1.2, 0.0)
    with pytest.raises(MeasureError):
        peak_deviation(times, [1.2, 1.3, 1.2], 1.2, 1e-6)


# ------------------------------------------------------------------------------
# window_peak
# ------------------------------------------------------------------------------
def dip(depth, at=10e-6):
    times = [index * 0.1e-6 for index in range(301)]
    values = [1.2 + (depth if abs(time - at) < 0.25e-6 else 0.0) for time in times]
    return times, values


def test_window_peak_known_answer_and_sign():
    times, values = dip(-1.5e-3)
    assert window_peak(times, values, 8e-6, 20e-6, 1e-6) == pytest.approx(-1.5e-3)
    times, values = dip(+0.8e-3)
    assert window_peak(times, values, 8e-6, 20e-6, 1e-6) == pytest.approx(0.8e-3)


def test_window_peak_takes_the_larger_excursion_either_order():
    times, values = dip(-1.5e-3)
    values = [value + (0.7e-3 if abs(time - 15e-6) < 0.25e-6 else 0.0) for time, value in zip(times, values)]
    assert window_peak(times, values, 8e-6, 20e-6, 1e-6) == pytest.approx(-1.5e-3)
    values = [1.2 + (0.7e-3 if abs(time - 10e-6) < 0.25e-6 else 0) + (-1.5e-3 if abs(time - 15e-6) < 0.25e-6 else 0)
              for time in times]
    assert window_peak(times, values, 8e-6, 20e-6, 1e-6) == pytest.approx(-1.5e-3)


def test_window_peak_ignores_what_lies_outside_the_window():
    times, values = dip(-5e-3, at=25e-6)
    assert window_peak(times, values, 8e-6, 20e-6, 1e-6) == pytest.approx(0.0)


def test_window_peak_reads_from_the_baseline_not_zero():
    times, values = dip(-1e-3)
    values = [value + (0.0 if time < 9e-6 else 2e-3) for time, value in zip(times, values)]
    assert window_peak(times, values, 9e-6, 20e-6, 1e-6) == pytest.approx(2e-3)


@pytest.mark.parametrize("start, stop, before", [(0.5e-6, 20e-6, 1e-6), (8e-6, 40e-6, 1e-6), (8e-6, 5e-6, 1e-6),
                                                 (8e-6, 20e-6, 0.0)])
def test_window_peak_outside_the_record_fails(start, stop, before):
    times, values = dip(-1e-3)
    with pytest.raises(MeasureError):
        window_peak(times, values, start, stop, before)


def test_window_peak_garbled_waveform_fails():
    times, values = dip(-1e-3)
    with pytest.raises(MeasureError):
        window_peak(times, values[:-1], 8e-6, 20e-6, 1e-6)
    with pytest.raises(MeasureError):
        window_peak(times, values[:-1] + [float("nan")], 8e-6, 20e-6, 1e-6)
