# ==============================================================================
# test_measure.py  readings from ngspice output
# ==============================================================================
import math

import pytest

from benches.measure import MeasureError, edge_time, read_table, read_values, settle_time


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
