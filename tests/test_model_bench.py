# ==============================================================================
# test_model_bench.py  block netlists and parameter record of each rail
# ==============================================================================
import json
from pathlib import Path

import pytest

from benches import ldo, model as bench
from model.ldo_model import ModelError, read_parameter_file

CASES = Path(__file__).parent / "cases"
WIRES = """.subckt wire_loads_rf VREF FB GATE ENI ENBI IB VSS
cw_vref  VREF VSS 18.36f
cw_fb    FB   VSS 9.22f
.ends wire_loads_rf
.subckt wire_loads_syn VREF FB GATE ENI ENBI IB VSS
cw_vref  VREF VSS 7.50f
cw_fb    FB   VSS 4.10f
.ends wire_loads_syn
"""


def rail_run(tmp_path, rail, corner="slow"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return ldo.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.6, 0.0, corner,
                   rail=ldo.RAILS[rail])


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


@pytest.fixture
def wires(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "wire_loads.spice").write_text(WIRES)
    monkeypatch.setattr(ldo, "ROOT", tmp_path)


def test_blocks_hang_their_own_rails_wire_loads(tmp_path, wires):
    for rail, vref, fb in (("syn", "7.50f", "4.10f"), ("rf", "18.36f", "9.22f")):
        run = rail_run(tmp_path, rail)
        assert device(bench.reference_block(run), "cw_vref")[-1] == vref
        assert device(bench.divider_block(run), "cw_fb")[-1] == fb
        assert device(bench.loop_block(run), "xwires")[-1] == f"wire_loads_{rail}"


def test_divider_block_without_its_rails_load_fails(tmp_path, monkeypatch, wires):
    (tmp_path / "benches" / "wire_loads.spice").write_text(WIRES.replace("cw_fb    FB   VSS 4.10f\n", ""))
    with pytest.raises(ldo.BenchError, match="no fb wire load for the syn rail"):
        bench.divider_block(rail_run(tmp_path, "syn"))


def test_parameter_record_names_rail_and_corner(tmp_path):
    model, noise = read_parameter_file(CASES / "model_parameters_syn_tt.json", "syn", "tt")
    path = bench.write_parameters(rail_run(tmp_path, "syn", "slow"), model, noise)
    saved = json.loads(path.read_text())
    assert (saved["rail"], saved["corner"]) == ("syn", "slow")
    assert read_parameter_file(path, "syn", "slow") == (model, noise)
    with pytest.raises(ModelError, match="rail 'syn', not 'rf'"):
        read_parameter_file(path, "rf", "slow")
