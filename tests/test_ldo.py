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


def fake_run(tmp_path):
    return ldo.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.6, 0.0, "slow")


def search_output(outputs, again):
    lines = [f"vout_c{code} = {volts:.9e}" for code, volts in outputs.items()]
    return "\n".join(lines + [f"vout_c8_again = {again:.9e}"]) + "\n"


def test_trim_search_runs_the_handed_circuit(tmp_path, monkeypatch):
    outputs = {code: 1.1 + 0.01 * code for code in range(16)}
    seen = {}

    def ngspice(run, name, control, circuit=None, minutes=30):
        seen["circuit"], seen["control"] = circuit, control
        return search_output(outputs, outputs[8])

    monkeypatch.setattr(ldo, "ngspice", ngspice)
    found = ldo.trim_search(fake_run(tmp_path), circuit="* own circuit\n")
    assert found == pytest.approx(outputs)
    assert seen["circuit"] == "* own circuit\n"
    assert "option temp=27.0" in seen["control"] and "alter vdd dc=1.8" in seen["control"]
    assert seen["control"].count("op") == 17


def test_trim_search_fails_when_code_8_moved(tmp_path, monkeypatch):
    outputs = {code: 1.1 + 0.01 * code for code in range(16)}
    monkeypatch.setattr(ldo, "ngspice", lambda *args, **kwargs: search_output(outputs, outputs[8] + 50e-6))
    with pytest.raises(ldo.BenchError):
        ldo.trim_search(fake_run(tmp_path), circuit="* own circuit\n")


def test_trim_search_fails_on_a_missing_code(tmp_path, monkeypatch):
    outputs = {code: 1.1 + 0.01 * code for code in range(16) if code != 5}
    monkeypatch.setattr(ldo, "ngspice", lambda *args, **kwargs: search_output(outputs, outputs[8]))
    with pytest.raises(ldo.BenchError):
        ldo.trim_search(fake_run(tmp_path))


def test_ngspice_writes_the_handed_circuit(tmp_path, monkeypatch):
    class Done:
        returncode, stdout, stderr = 0, "x = 1\n", ""

    monkeypatch.setattr(ldo.subprocess, "run", lambda *args, **kwargs: Done())
    ldo.ngspice(fake_run(tmp_path), "own", ["op"], circuit="vown a 0 dc 1\n")
    deck = (tmp_path / "own.sp").read_text()
    assert "vown a 0 dc 1" in deck and "orrtrimwake" in deck.splitlines()[0]
    assert "xdut" not in deck


@pytest.mark.parametrize("text", [ldo.netlist, ldo.quiet_netlist])
def test_netlists_name_the_searched_sources(tmp_path, text):
    names = {line.split()[0] for line in text(fake_run(tmp_path)).splitlines() if line and not line.startswith(("*", "."))}
    assert {"vdd", "ven", "iload", "vt0", "vt1", "vt2", "vt3"} <= names


# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
HEADER = "* tt\n.param MC_MM_SWITCH=1\n.option seed=3 gmin=1e-17 abstol=1e-17\n.temp 27\n"


def sample_run(tmp_path, rail, seed=3, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    return ldo.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0, "tt", seed, ldo.RAILS[rail])


def test_synthesizer_sample_gets_its_own_seed(tmp_path):
    header = ldo.rail_header(sample_run(tmp_path, "syn")).read_text()
    assert ".option seed=1003 gmin=1e-17 abstol=1e-17" in header
    assert "seed=3 " not in header and header.count("seed=") == 1


def test_rf_sample_and_nominal_keep_the_header(tmp_path):
    assert ldo.rail_header(sample_run(tmp_path, "rf")) == tmp_path / "header.spice"
    assert ldo.rail_header(sample_run(tmp_path, "syn", seed=None)) == tmp_path / "header.spice"


@pytest.mark.parametrize("header", ["* no seed\n.temp 27\n", HEADER + ".option seed=4\n", HEADER.replace("seed=3", "seed=5")])
def test_unexpected_seed_lines_fail(tmp_path, header):
    with pytest.raises(ldo.BenchError):
        ldo.rail_header(sample_run(tmp_path, "syn", header=header))


def test_rail_argument():
    assert ldo.rail_from_arguments([]) == ldo.RAILS["rf"]
    assert ldo.rail_from_arguments(["--rail", "syn"]) == ldo.RAILS["syn"]
    assert ldo.other(ldo.RAILS["syn"]) == ldo.RAILS["rf"]
    with pytest.raises(ldo.BenchError):
        ldo.rail_from_arguments(["--rail", "nokit"])


def test_macro_netlist_drives_each_rail_on_its_own_pins(tmp_path):
    text = ldo.macro_netlist(fake_run(tmp_path), woken=ldo.RAILS["syn"], enable_at=2e-6)
    names = {line.split()[0] for line in text.splitlines() if line and not line.startswith(("*", "."))}
    assert {"ven", "ven_syn", "iload", "iload_syn", "vt0", "vt3_syn", "xwires", "xwires_syn"} <= names
    lines = {line.split()[0]: line for line in text.splitlines() if line and not line.startswith(("*", "."))}
    assert "pwl" in lines["ven_syn"] and "2e-06" in lines["ven_syn"] and "pwl" not in lines["ven"]
    assert "xdut.xsyn.vref" in lines["xwires_syn"] and "xdut.xrf.vref" in lines["xwires"]


def test_search_keeps_each_rail_its_own_curve(tmp_path, monkeypatch):
    rf = {code: 1.1 + 0.01 * code for code in range(16)}
    syn = {code: 1.12 + 0.011 * code for code in range(16)}

    def ngspice(run, name, control, circuit=None, minutes=30):
        lines = [f"vout_c{code} = {rf[code]:.9e}\nvout_syn_c{code} = {syn[code]:.9e}" for code in range(16)]
        return "\n".join(lines + [f"vout_c8_again = {rf[8]:.9e}", f"vout_syn_c8_again = {syn[8]:.9e}"]) + "\n"

    monkeypatch.setattr(ldo, "ngspice", ngspice)
    outputs, codes, control = ldo.trimmed_macro(fake_run(tmp_path), "* macro\n")
    assert outputs[""] == pytest.approx(rf) and outputs["_syn"] == pytest.approx(syn)
    assert codes == {"": 10, "_syn": 7}
    assert "alter vt0_syn dc=1.8" in control and "alter vt1 dc=1.8" in control and "alter vt0 dc=0" in control


# ------------------------------------------------------------------------------
# Supply edges
# ------------------------------------------------------------------------------
def test_edge_move_keeps_the_larger_excursion_and_its_sign():
    from benches.supply_step import edge_move
    assert edge_move(1.2, 1.253, 1.198) == pytest.approx(0.053)
    assert edge_move(1.2, 1.202, 1.155) == pytest.approx(-0.045)
    assert edge_move(1.2, 1.245, 1.155) == pytest.approx(0.045)
    with pytest.raises(ldo.BenchError):
        edge_move(1.2, 1.15, 1.25)


# ------------------------------------------------------------------------------
# EN glitches
# ------------------------------------------------------------------------------
def glitch_record(recover_us):
    """VOUT at 1.2 V that drops to 0.4 V at each pulse and climbs back linearly in recover_us[width]."""
    from benches import glitch
    times = [index * 20e-9 for index in range(int((glitch.glitch_starts()[-1] + glitch.SPACING) / 20e-9))]
    vout = []
    for time in times:
        value = 1.2
        for start, width in zip(glitch.glitch_starts(), glitch.WIDTHS_NS):
            end = start + width * 1e-9 + glitch.EDGE
            if start <= time < end:
                value = 0.4
            elif end <= time < end + recover_us[width] * 1e-6:
                value = 0.4 + 0.8 * (time - end) / (recover_us[width] * 1e-6)
        vout.append(value)
    return times, vout


def test_glitch_recovery_known_answer():
    from benches import glitch
    recover = {width: 2.0 for width in glitch.WIDTHS_NS} | {4: 6.0}
    found = glitch.recoveries(*glitch_record(recover))
    # back within 1% when the ramp reaches 1.188 V, 98.5% of the way
    assert found["recovery_4ns_us"] == pytest.approx(6.0 * 0.788 / 0.8, rel=0.01)
    assert found["recovery_50ns_us"] == pytest.approx(2.0 * 0.788 / 0.8, rel=0.01)
    assert found["dip_4ns_v"] == pytest.approx(0.4)


def test_glitch_that_never_recovers_fails():
    from benches import glitch
    from benches.measure import MeasureError
    recover = {width: 2.0 for width in glitch.WIDTHS_NS} | {50: 40.0}
    with pytest.raises(MeasureError):
        glitch.recoveries(*glitch_record(recover))


def pwl_times(text):
    words = text.replace("pwl(", "").replace(")", "").replace("[", "").replace("]", "").split()
    return [float(word) for word in words[0::2]]


def test_glitch_and_isolation_waves_keep_time_rising():
    from benches import glitch, isolation
    times = pwl_times(glitch.enable_wave(1.6))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(times) == 1 + 4 * len(glitch.WIDTHS_NS)
    for wave in isolation.rf_waves(7, 1.6).values():
        times = pwl_times(wave)
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


# ------------------------------------------------------------------------------
# Isolation readings
# ------------------------------------------------------------------------------
def isolation_columns(rf_dips, syn_dips):
    """Victims at 1.2 V with a 30 ns dip of the given depth at each (time, depth)."""
    from benches import isolation
    times = [index * 20e-9 for index in range(round(isolation.STOP / 20e-9) + 1)]

    def wave(dips):
        return [1.2 + sum(depth for at, depth in dips if -5e-9 <= time - at < 25e-9) for time in times]
    return [times, wave(rf_dips), wave(syn_dips), [1.75] * len(times)]


def test_isolation_reads_each_event_on_its_victim():
    from benches import isolation
    columns = isolation_columns(rf_dips=[(isolation.SYN_LOAD_UP + 1e-6, -1.5e-3)],
                                syn_dips=[(isolation.RF_LOAD_UP + 1e-6, -0.4e-3), (isolation.RF_LOAD_DOWN + 1e-6, 0.9e-3),
                                          (isolation.RF_TRIM_BACK + 1e-6, -0.2e-3)])
    found = isolation.peaks(columns)
    assert found["syn_load_mv"] == pytest.approx(1.5) and found["syn_load_signed_mv"] == pytest.approx(-1.5)
    assert found["rf_load_mv"] == pytest.approx(0.9) and found["rf_load_signed_mv"] == pytest.approx(0.9)
    assert found["rf_trim_mv"] == pytest.approx(0.2) and found["rf_enable_mv"] == pytest.approx(0.0, abs=1e-6)


def test_isolation_worst_in_either_order():
    from benches import isolation
    first = isolation_columns([], [(isolation.RF_LOAD_UP + 1e-6, -1.1e-3), (isolation.RF_LOAD_DOWN + 1e-6, 0.3e-3)])
    second = isolation_columns([], [(isolation.RF_LOAD_UP + 1e-6, -0.3e-3), (isolation.RF_LOAD_DOWN + 1e-6, 1.1e-3)])
    assert isolation.peaks(first)["rf_load_signed_mv"] == pytest.approx(-1.1)
    assert isolation.peaks(second)["rf_load_signed_mv"] == pytest.approx(1.1)


def test_isolation_short_record_fails():
    from benches import isolation
    from benches.measure import MeasureError
    columns = [column[: len(column) // 2] for column in isolation_columns([], [])]
    with pytest.raises(MeasureError):
        isolation.peaks(columns)


# ------------------------------------------------------------------------------
# Wire loads and the assembled extraction
# ------------------------------------------------------------------------------
def test_assembled_argument():
    assert ldo.parse_arguments([]) == (ldo.RAILS["rf"], False)
    assert ldo.parse_arguments(["--rail", "syn", "--assembled"]) == (ldo.RAILS["syn"], True)
    with pytest.raises(ldo.BenchError):
        ldo.parse_arguments(["--assembly"])


def test_assembled_run_needs_the_macro_extraction(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt vref VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VREF\n.ends\n")
    run = ldo.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0, "tt", assembled=True)
    with pytest.raises(ldo.BenchError):
        ldo.includes(run)
    (tmp_path / "cells.spice").write_text(".subckt orrtrimwake VDD VSS EN\n.ends\n")
    text = ldo.includes(run)
    assert "top/orrtrimwake.spice" not in text and "wire_loads" not in text


def test_assembled_macro_has_no_wire_loads_and_flat_names(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt orrtrimwake VDD VSS EN\n.ends\n")
    run = ldo.Run(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.8, 27.0, "tt", assembled=True)
    names = {line.split()[0] for line in ldo.macro_netlist(run).splitlines() if line and line[0] not in "*."}
    assert "xwires" not in names and "xwires_syn" not in names and "xdut" in names
    assert ldo.inner(run, ldo.RAILS["syn"], "vref") == "xdut.xsyn_vref"
    assert ldo.inner(fake_run(tmp_path), ldo.RAILS["syn"], "vref") == "xdut.xsyn.vref"


def test_each_rail_gets_its_own_wire_loads(tmp_path):
    assert ldo.wire_loads("xdut", ldo.RAILS["syn"]).split()[-1] == "wire_loads_syn"
    assert "xdut.ib" in ldo.wire_loads("xdut", ldo.RAILS["rf"])
    assert "wire_loads_rf" in ldo.rail_under_test(ldo.RAILS["rf"])


def test_wire_load_reads_its_rail(monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "wire_loads.spice").write_text(
        ".subckt wire_loads_rf VREF VSS\ncw_vref  VREF VSS 18.91f\n.ends wire_loads_rf\n"
        ".subckt wire_loads_syn VREF GATE VSS\ncw_vref  VREF VSS 7.50f\ncw_gate  GATE VSS 3.00f\n"
        ".ends wire_loads_syn\n")
    monkeypatch.setattr(ldo, "ROOT", tmp_path)
    assert ldo.wire_load(ldo.RAILS["rf"], "vref") == "18.91f"
    assert ldo.wire_load(ldo.RAILS["syn"], "vref") == "7.50f"
    assert ldo.wire_load(ldo.RAILS["syn"], "gate") == "3.00f"
    # the RF rail has no GATE load of its own: the synthesizer's must not stand in for it
    with pytest.raises(ldo.BenchError):
        ldo.wire_load(ldo.RAILS["rf"], "gate")
