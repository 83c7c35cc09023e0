# ==============================================================================
# test_ldo_model.py  regulator model cases
# ==============================================================================
import copy
import json
import math
from pathlib import Path

import pytest

from model.ldo_model import ModelError, Noise, Parameters, Reference, fit_reference, quadratic, read_parameter_file, \
    worst_error

CASES = Path(__file__).parent / "cases"

STACK = {"vmid": 0.4, "vgs2_zero": 0.25, "gamma": 0.5, "two_phi": 0.8}
TYPED = {
    "temps": [0.0, 27.0, 70.0],
    "reference": [STACK, STACK, STACK],
    "divider_ratio": [0.8, 0.8, 0.8],
    "offset": [1e-3, 1e-3, 1e-3],
    "rout": 0.05,
    "loop_line": 1e-3,
    "reference_line": 1e-4,
}


def typed(**changes):
    values = copy.deepcopy(TYPED)
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
def test_reference_known_answer():
    stack = Reference(**STACK)
    # code 15 selects tap 0 (VSS): VSB = VMID = 0.4 V
    assert stack.vref(15) == pytest.approx(0.4 + 0.25 + 0.5 * (math.sqrt(1.2) - math.sqrt(0.8)), abs=1e-12)
    assert stack.vref(15) == pytest.approx(0.7505089, abs=1e-7)
    # code 0 selects tap 15: VSB = VMID / 16
    assert stack.vref(0) == pytest.approx(0.6569340, abs=1e-7)


def test_vout_known_answer_and_signs():
    model = Parameters.from_dict(TYPED)
    assert model.vout(15) == pytest.approx(1.8 * (0.7505089 + 1e-3), abs=1e-6)
    assert model.vout(0) == pytest.approx(1.8 * (0.6569340 + 1e-3), abs=1e-6)
    assert all(model.vout(code + 1) > model.vout(code) for code in range(15))

    # 4 mA above the trim load through 50 mOhm: 0.2 mV lower
    assert model.vout(8, load=5e-3) - model.vout(8) == pytest.approx(-0.2e-3, abs=1e-9)
    # 0.15 V more supply: (1e-3 + 1.8 x 1e-4) x 0.15 V higher
    assert model.vout(8, vdd=1.95) - model.vout(8) == pytest.approx(0.15 * 1.18e-3, abs=1e-9)


def test_temperature_terms_follow_their_quadratic():
    assert quadratic((0, 27, 70), (1, 2, 5), 27) == pytest.approx(2)
    # through (0, 1), (1, 2), (2, 5): 1 + x^2
    assert quadratic((0, 1, 2), (1, 2, 5), 3) == pytest.approx(10)

    hot = dict(STACK, vgs2_zero=0.20)
    model = Parameters.from_dict(typed(reference=[STACK, STACK, hot], offset=[1e-3, 1e-3, 3e-3]))
    assert model.vout(8, temp=70) - model.vout(8, temp=27) == pytest.approx(1.8 * (-0.05 + 2e-3), abs=1e-9)


def test_fit_recovers_a_typed_stack():
    stack = Reference(**STACK)
    measured = {code: stack.vref(code) for code in range(16)}
    fitted, worst = fit_reference(measured, STACK["vmid"])
    assert worst < 1e-6
    assert fitted.gamma == pytest.approx(0.5, rel=1e-3)
    assert fitted.two_phi == pytest.approx(0.8, abs=1e-6)


# ------------------------------------------------------------------------------
# worst error, both orders
# ------------------------------------------------------------------------------
def test_worst_error_keeps_sign_in_both_orders():
    model = Parameters.from_dict(TYPED)
    measured = {code: model.vout(code) for code in range(16)}
    measured[3] += 2e-3
    measured[12] -= 3e-3
    forward = worst_error(model, sorted(measured.items()))
    backward = worst_error(model, sorted(measured.items(), reverse=True))
    assert forward == backward
    assert forward[0] == 12
    assert forward[1] == pytest.approx(3e-3, abs=1e-12)


def test_worst_error_needs_every_code():
    model = Parameters.from_dict(TYPED)
    with pytest.raises(ModelError, match="codes"):
        worst_error(model, {code: 1.2 for code in range(15)})


# ------------------------------------------------------------------------------
# missing or garbled parameters
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, message", [
    ({key: value for key, value in TYPED.items() if key != "rout"}, "missing \\['rout'\\]"),
    (typed(offset=[1e-3, "1 mV", 1e-3]), "offset\\[1\\]"),
    (typed(offset=[1e-3, 1e-3]), "offset must be a list of 3"),
    (typed(divider_ratio=[0.8, float("nan"), 0.8]), "divider_ratio\\[1\\]"),
    (typed(reference=[STACK, STACK, {"vmid": 0.4, "gamma": 0.5, "two_phi": 0.8}]), "reference\\[2\\]"),
    (typed(temps=[0.0, 25.0, 70.0]), "temps"),
    (typed(extra=1.0), "unknown \\['extra'\\]"),
    (typed(rout=True), "rout"),
    ("rout = 0.05", "mapping"),
])
def test_garbled_parameters_fail(values, message):
    with pytest.raises(ModelError, match=message):
        Parameters.from_dict(values)


def test_round_trip():
    model = Parameters.from_dict(TYPED)
    assert Parameters.from_dict(model.as_dict()) == model


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
FREQUENCY = (10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7)


def flat(value):
    return tuple(value for _ in FREQUENCY)


def test_noise_known_answer():
    # loop alone, flat 1e-12 V^2/Hz: sqrt(1e-12 x (1e6 - 100)) = 999.95 uV
    noise = Noise(FREQUENCY, flat(0.0), flat(1e-12), flat(0.0), flat(1.0))
    assert noise.integral(100, 1e6) == pytest.approx(math.sqrt(1e-12 * (1e6 - 100)), rel=1e-9)

    # the reference goes through |H|^2: a gain of 2 gives four times the density
    noise = Noise(FREQUENCY, flat(1e-12), flat(0.0), flat(0.0), flat(2.0))
    assert noise.integral(100, 1e6) == pytest.approx(2 * math.sqrt(1e-12 * (1e6 - 100)), rel=1e-9)
    assert noise.integral(100, 1e6, part="loop") == 0


@pytest.mark.parametrize("arguments, message", [
    ((FREQUENCY, flat(1e-12), flat(-1e-12), flat(0.0), flat(1.0)), "negative"),
    ((FREQUENCY, flat(1e-12)[:-1], flat(1e-12), flat(0.0), flat(1.0)), "one frequency grid"),
    ((FREQUENCY[::-1], flat(1e-12), flat(1e-12), flat(0.0), flat(1.0)), "rise"),
    ((FREQUENCY, flat(float("nan")), flat(1e-12), flat(0.0), flat(1.0)), "not finite"),
])
def test_garbled_noise_fails(arguments, message):
    with pytest.raises(ModelError, match=message):
        Noise(*arguments)


def test_noise_band_outside_the_spectrum_fails():
    noise = Noise(FREQUENCY, flat(0.0), flat(1e-12), flat(0.0), flat(1.0))
    with pytest.raises(ModelError, match="not inside"):
        noise.integral(1, 1e6)


# ------------------------------------------------------------------------------
# parameter files, one a rail and corner
# ------------------------------------------------------------------------------
SYN_TT = CASES / "model_parameters_syn_tt.json"


def written(tmp_path, **changes):
    saved = json.loads(SYN_TT.read_text())
    saved.update(changes)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(saved))
    return path


def test_parameter_file_known_answer():
    model, noise = read_parameter_file(SYN_TT, "syn", "tt")
    assert model.vout(15) == pytest.approx(1.8 * (0.7505089 + 1e-3), abs=1e-6)
    assert model.vout(8, vdd=1.95) - model.vout(8) == pytest.approx(0.15 * 1.18e-3, abs=1e-9)
    assert noise.integral(100, 1e6) == pytest.approx(math.sqrt(1e-12 * (1e6 - 100)), rel=1e-9)


@pytest.mark.parametrize("rail, corner, message", [
    ("rf", "tt", "rail 'syn', not 'rf'"),
    ("syn", "slow", "corner 'tt', not 'slow'"),
    ("synth", "tt", "not one of"),
])
def test_parameter_file_of_another_rail_or_corner_fails(rail, corner, message):
    with pytest.raises(ModelError, match=message):
        read_parameter_file(SYN_TT, rail, corner)


def test_parameter_file_of_the_rf_rail_is_not_read_as_the_synthesizers(tmp_path):
    path = written(tmp_path, rail="rf")
    assert read_parameter_file(path, "rf", "tt")[0] == read_parameter_file(SYN_TT, "syn", "tt")[0]
    with pytest.raises(ModelError, match="rail 'rf'"):
        read_parameter_file(path, "syn", "tt")


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ModelError, match="No such file"):
        read_parameter_file(tmp_path / "none.json", "syn", "tt")

    garbled = tmp_path / "garbled.json"
    garbled.write_text(SYN_TT.read_text()[:-20])
    with pytest.raises(ModelError, match="not JSON"):
        read_parameter_file(garbled, "syn", "tt")

    saved = json.loads(SYN_TT.read_text())
    del saved["rail"]
    unnamed = tmp_path / "unnamed.json"
    unnamed.write_text(json.dumps(saved))
    with pytest.raises(ModelError, match="exactly"):
        read_parameter_file(unnamed, "syn", "tt")

    noise = json.loads(SYN_TT.read_text())["noise"]
    with pytest.raises(ModelError, match="noise.gain\\[1\\]"):
        read_parameter_file(written(tmp_path, noise=dict(noise, gain=[1.0, "1"])), "syn", "tt")
    with pytest.raises(ModelError, match="noise must hold"):
        read_parameter_file(written(tmp_path, noise={"frequency": [100.0, 1e6]}), "syn", "tt")
    with pytest.raises(ModelError, match="missing \\['rout'\\]"):
        parameters = {key: value for key, value in TYPED.items() if key != "rout"}
        read_parameter_file(written(tmp_path, parameters=parameters), "syn", "tt")
