# ==============================================================================
# test_trim.py  trim picker cases
# ==============================================================================
import json
import math
from pathlib import Path

import pytest

from model.trim import TrimInputError, pick_code, residual_volts

CASES = Path(__file__).parent / "cases"


def load_case(name):
    return {int(code): volts for code, volts in json.loads((CASES / name).read_text())["vout"].items()}


def test_known_answer():
    outputs = load_case("trim_typical.json")
    assert pick_code(outputs) == 9
    assert residual_volts(outputs) == pytest.approx(0.0012, abs=1e-9)


def test_both_code_orders_give_one_answer():
    outputs = load_case("trim_typical.json")
    ascending = sorted(outputs.items())
    descending = sorted(outputs.items(), reverse=True)
    assert pick_code(ascending) == pick_code(descending) == 9


def test_tie_takes_lower_code_in_both_orders():
    outputs = {code: 1.0 + 0.0625 * code for code in range(16)}
    assert pick_code(sorted(outputs.items()), target=1.28125) == 4
    assert pick_code(sorted(outputs.items(), reverse=True), target=1.28125) == 4


def test_worst_sign_is_kept():
    outputs = {code: 1.25 + 0.001 * code for code in range(16)}
    assert pick_code(outputs) == 0
    assert residual_volts(outputs) == pytest.approx(0.05)
    low = {code: 1.10 + 0.001 * code for code in range(16)}
    assert pick_code(low) == 15
    assert residual_volts(low) == pytest.approx(-0.085)


def test_other_target():
    outputs = load_case("trim_typical.json")
    assert pick_code(outputs, target=1.1) == 0


@pytest.mark.parametrize("garble", ["missing_code", "nan", "text", "wrong_count", "twice", "code_out_of_range", "not_pairs"])
def test_garbled_input_fails(garble):
    outputs = load_case("trim_typical.json")
    pairs = sorted(outputs.items())
    if garble == "missing_code":
        pairs = [pair for pair in pairs if pair[0] != 4]
    elif garble == "nan":
        pairs[3] = (3, math.nan)
    elif garble == "text":
        pairs[3] = (3, "1.19 V")
    elif garble == "wrong_count":
        pairs.append((16, 1.3))
    elif garble == "twice":
        pairs[3] = (4, pairs[3][1])
    elif garble == "code_out_of_range":
        pairs[0] = (-1, pairs[0][1])
    elif garble == "not_pairs":
        pairs = [volts for _, volts in pairs]
    with pytest.raises(TrimInputError):
        pick_code(pairs)


def test_empty_input_fails():
    with pytest.raises(TrimInputError):
        pick_code({})
