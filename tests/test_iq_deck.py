# ==============================================================================
# test_iq_deck.py  readings of the iq deck on a known load
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches.measure import MeasureError, read_values

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = (BENCHES / "iq.sp").read_text()
CONTROL = DECK[DECK.index(".control"):]

# 1 GOhm to VSS that falls to 0.57 GOhm at 70 C, and 10 uA once EN rises at 50 us
STUB = """* iq deck on a stand-in load
.param vdd=1.8
vdd     vdd      0 dc {vdd}
vdrv    vdrv     0 dc {vdd}
ven     en_in    0 dc 0 pwl(0 0 50u 0 50.001u {vdd})
vt3     t3_in    0 dc {vdd}
rt3     t3_in    0 1meg
rleak   vdd      0 1g tc1=-0.01
bon     vdd      0 i = 1e-5 * v(en_in) / {vdd}
rvout   vout     0 1k
rsyn    vout_syn 0 1k
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, circuit):
    deck = tmp_path / "iq_stub.sp"
    deck.write_text(circuit + CONTROL)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


@needs_ngspice
def test_hot_power_down_known_answer(tmp_path):
    text = run_deck(tmp_path, STUB)
    found = read_values(text, ["ipd_na", "ipd_hot_na", "iq_ua"])
    assert found["ipd_na"] == pytest.approx(1.8, rel=1e-3)
    # 1.95 V across 1 GOhm x (1 - 0.01 x 43)
    assert found["ipd_hot_na"] == pytest.approx(1.95 / 0.57, rel=1e-3)
    # the enabled load is outside both power-down windows
    assert found["iq_ua"] == pytest.approx(10.0 + 1.8e-3, rel=1e-3)


@needs_ngspice
def test_hot_run_on_a_missing_source_fails(tmp_path):
    text = run_deck(tmp_path, STUB.replace("vt3     t3_in    0 dc {vdd}\n", ""))
    assert re.search(r"(?im)^error: no such device or model name vt3", text)


def test_hot_run_moves_every_supply_level_source():
    # every source held at {vdd} in the included netlists, the EN sources being low until 50 us
    included = (BENCHES / "iq_macro.spice").read_text() + (BENCHES / "macro_code8.spice").read_text()
    at_supply = {line.split()[0] for line in included.splitlines()
                 if re.match(r"(?i)^v\w*\s+\S+\s+\S+\s+dc\s+\{vdd\}", line)}
    hot = CONTROL[CONTROL.index("option temp=70"):]
    altered = set(re.findall(r"(?im)^alter\s+(\w+)\s+dc=1\.95$", hot))
    assert at_supply == altered == {"vdd", "vdrv", "vt3"}
    assert "tran" in hot and not re.search(r"(?im)^op\b", hot)


def test_reading_without_the_hot_figure_fails():
    with pytest.raises(MeasureError, match="ipd_hot_na"):
        read_values("ipd_na = 7.3978680000e-01\n", ["ipd_na", "ipd_hot_na"])
