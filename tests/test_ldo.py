# ==============================================================================
# test_ldo.py  trim source settings and the same-circuit check
# ==============================================================================
import pytest

from benches import ldo


def levels(code):
    return [float(line.split("dc=")[1]) for line in ldo.code_lines(code, 1.8)]


def test_code_bits_in_order():
    assert levels(8) == [0, 0, 0, 1.8]
    assert levels(1) == [1.8, 0, 0, 0]
    assert levels(5) == [1.8, 0, 1.8, 0]
    assert levels(15) == [1.8] * 4


def test_code_sources_named_by_bit():
    assert [line.split()[1] for line in ldo.code_lines(3, 1.8)] == ["vt0", "vt1", "vt2", "vt3"]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_out_of_range_fails(code):
    with pytest.raises(ldo.BenchError):
        ldo.code_lines(code, 1.8)


def test_same_circuit_check():
    ldo.check_same_circuit(1.2, 1.2 + 5e-6, 8)
    with pytest.raises(ldo.BenchError):
        ldo.check_same_circuit(1.2, 1.2 + 20e-6, 8)
    with pytest.raises(ldo.BenchError):
        ldo.check_same_circuit(1.2 + 20e-6, 1.2, 8)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ldo.BenchError):
        ldo.Run.from_environment()


def test_failure_lines_are_caught():
    assert ldo.FAILURE.search("doAnalyses: TRAN:  Timestep too small")
    assert ldo.FAILURE.search("Error: no such vector v(vout)")
    assert ldo.FAILURE.search("Note: Transient op finished successfully")
    assert not ldo.FAILURE.search("vout_c3 = 1.19876e+00\nNote: Simulation executed from .control section")
