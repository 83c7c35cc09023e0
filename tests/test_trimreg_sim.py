# ==============================================================================
# test_trimreg_sim.py  counts read from the trimreg testbench
# ==============================================================================
import signal
import sys
from pathlib import Path

import pytest

from benches import ldo, trimreg_sim

CASES = Path(__file__).parent / "cases"


def transcript():
    return (CASES / "trimreg_sim_ready_kept_on_trim.txt").read_text()


def test_known_answer():
    assert trimreg_sim.read_counts(transcript()) == {"failures": 200, "reset_unknowns": 0}


def test_counts_kept_apart():
    text = transcript().replace("failures = 200", "failures = 0").replace("reset_unknowns = 0", "reset_unknowns = 2")
    assert trimreg_sim.read_counts(text) == {"failures": 0, "reset_unknowns": 2}


def test_counts_in_either_order():
    text = transcript().replace("failures = 200\nreset_unknowns = 0", "reset_unknowns = 5\nfailures = 7")
    assert trimreg_sim.read_counts(text) == {"failures": 7, "reset_unknowns": 5}


def test_failed_checks_listed():
    listed = trimreg_sim.failed_checks(transcript())
    assert len(listed) == 20
    assert listed[0].startswith("0.838821 s  RF trim steps: RF after an edge: en 1 trim 3 bias 0")
    assert any(line.startswith("0.838837 s  RF trim steps: RF code 8 -> 3, driven, edge +0") for line in listed)


@pytest.mark.parametrize("line", ["failures = 200\n", "reset_unknowns = 0\n"])
def test_missing_count_fails(line):
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(transcript().replace(line, ""))


@pytest.mark.parametrize("line", ["failures = 200\n", "reset_unknowns = 0\n", "failures = 0\n"])
def test_repeated_count_fails(line):
    text = transcript().replace("trimreg_tb: end of run", line + "trimreg_tb: end of run")
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(text)


@pytest.mark.parametrize("garbled", ["failures = 200x", "failures = -200", "failures = 200.0", "failures = ",
                                     "failures = x", "failures: 200", "failures = 200 4", "failures=200"])
def test_garbled_count_fails(garbled):
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(transcript().replace("failures = 200", garbled))


def test_missing_end_fails():
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(transcript().replace("trimreg_tb: end of run\n", ""))


def test_end_printed_twice_fails():
    text = transcript() + "trimreg_tb: end of run\n"
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(text)


def test_count_after_end_fails():
    text = transcript().replace("reset_unknowns = 0\ntrimreg_tb: end of run", "trimreg_tb: end of run\nreset_unknowns = 0")
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts(text)


def test_empty_output_fails():
    with pytest.raises(ldo.BenchError):
        trimreg_sim.read_counts("")


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ldo.BenchError, match="SIGNOFF_DIR"):
        trimreg_sim.work_folder()


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ldo.BenchError, match="iverilog"):
        trimreg_sim.tool("iverilog")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    with pytest.raises(ldo.BenchError, match="not installed"):
        trimreg_sim.main()


def test_bad_exit_fails(tmp_path):
    with pytest.raises(ldo.BenchError, match="exited with 3"):
        trimreg_sim.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, tmp_path / "log", 1)


def test_killed_run_fails(tmp_path):
    command = [sys.executable, "-c", f"import os; os.kill(os.getpid(), {int(signal.SIGKILL)})"]
    with pytest.raises(ldo.BenchError, match="killed"):
        trimreg_sim.run(command, tmp_path, tmp_path / "log", 1)


def test_time_limit_fails(tmp_path):
    with pytest.raises(ldo.BenchError, match="stopped"):
        trimreg_sim.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path / "log", 0.02)


def test_clean_run_returns_output(tmp_path):
    text = trimreg_sim.run([sys.executable, "-c", "print('failures = 0')"], tmp_path, tmp_path / "log", 1)
    assert text == "failures = 0\n"
    assert (tmp_path / "log").read_text() == "failures = 0\n"
