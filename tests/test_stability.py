# ==============================================================================
# test_stability.py  loop figures over load
# ==============================================================================
import pytest

from benches.measure import MeasureError
from benches.stability import LOADS, summary


def margins(phases):
    return {tag: (1e6 + index * 1e5, phases[tag], 10.0 + index) for index, tag in enumerate(phases)}


def test_summary_known_answer():
    phases = {"0p1ma": 80.0, "0p3ma": 85.0, "1ma": 90.0, "3ma": 91.0, "5ma": 92.0, "0ma": 30.0}
    figures = summary(margins(phases))
    assert figures["pm_deg"] == 80.0
    assert figures["pm_0ma_deg"] == 30.0
    assert figures["gm_db"] == 10.0
    assert figures["ugf_mhz"] == pytest.approx(1.2)


def test_summary_worst_in_both_orders():
    phases = {"0p1ma": 70.0, "0p3ma": 60.0, "1ma": 90.0, "3ma": 55.0, "5ma": 80.0, "0ma": 20.0}
    forward = summary(margins(phases))
    backward = summary(margins(dict(reversed(list(phases.items())))))
    assert forward["pm_deg"] == backward["pm_deg"] == 55.0
    assert forward["pm_0ma_deg"] == backward["pm_0ma_deg"] == 20.0


def test_summary_leaves_no_load_out_of_the_row():
    phases = {tag: 60.0 for tag in LOADS} | {"0ma": 10.0}
    assert summary(margins(phases))["pm_deg"] == 60.0


def test_summary_missing_load_fails():
    phases = {"0p1ma": 80.0, "0p3ma": 85.0, "1ma": 90.0, "5ma": 92.0, "0ma": 30.0}
    with pytest.raises(MeasureError):
        summary(margins(phases))
