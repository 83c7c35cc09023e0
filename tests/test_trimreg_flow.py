# ==============================================================================
# test_trimreg_flow.py  report reader of the trimreg flow bench
# ==============================================================================
import json
import shutil
from pathlib import Path

import pytest

from benches.ldo import BenchError
from benches.trimreg_flow import count_drc_items, read_corner_slack, read_results, worst_slack

FIXTURES = Path(__file__).parent / "fixtures" / "trimreg_flow"

MARKER = """\
  <item>
   <tags/>
   <category>'m1.2'</category>
   <cell>trimreg</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>edge-pair: (1,{y};3,{y})/(1,{y}.1;3,{y}.1)</value>
   </values>
  </item>
"""


@pytest.fixture
def results(tmp_path):
    """A copy of the routed run's excerpts, free to be edited by a test."""
    for path in FIXTURES.iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def edit_metrics(folder, name, **values):
    path = folder / name
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def write_corners(folder, slow, fast, order=("slow", "fast")):
    rows = {"slow": slow, "fast": fast}
    lines = ["corner       setup_ns      hold_ns"]
    lines += [f"{corner:<8} {rows[corner][0]:12.4f} {rows[corner][1]:12.4f}" for corner in order]
    (folder / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")
    edit_metrics(folder, "6_report.json", finish__timing__setup__ws=min(slow[0], fast[0]),
                 finish__timing__hold__ws=min(slow[1], fast[1]))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_routed_run_known_answer(results):
    figures = read_results(results, results)
    assert figures["setup_slack_ns"] == pytest.approx(4.9946, abs=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(0.1441, abs=1e-6)
    assert figures["violations"] == 0


def test_corner_rows_known_answer():
    corners = read_corner_slack((FIXTURES / "6_corner_slack.rpt").read_text())
    assert corners == {"slow": (5.0507, 0.3600), "fast": (4.9946, 0.1441)}


# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("slow, fast", [((3.25, 0.80), (6.50, 0.20)), ((6.50, 0.20), (3.25, 0.80))])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(results, order, slow, fast):
    write_corners(results, slow=slow, fast=fast, order=order)
    figures = read_results(results, results)
    assert figures["setup_slack_ns"] == pytest.approx(3.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.20)


def test_worst_of_two_dictionary_orders():
    assert worst_slack({"slow": (1.0, -0.5), "fast": (2.0, 0.5)}) == (1.0, -0.5)
    assert worst_slack({"fast": (2.0, 0.5), "slow": (1.0, -0.5)}) == (1.0, -0.5)


def test_negative_slack_keeps_its_sign(results):
    write_corners(results, slow=(-1.2345, 0.30), fast=(4.00, -0.0123))
    figures = read_results(results, results)
    assert figures["setup_slack_ns"] == pytest.approx(-1.2345)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0123)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------
def test_violations_add_up(results):
    edit_metrics(results, "5_2_route.json", detailedroute__route__drc_errors=3,
                 detailedroute__antenna__violating__nets=1)
    edit_metrics(results, "6_report.json", finish__timing__drv__max_slew=2, finish__timing__drv__max_cap=4,
                 finish__timing__drv__max_fanout=8)
    database = results / "6_drc.lyrdb"
    markers = "".join(MARKER.format(y=y) for y in (2, 5))
    database.write_text(database.read_text().replace(" <items>\n", " <items>\n" + markers))
    assert count_drc_items(database.read_text()) == 2
    assert read_results(results, results)["violations"] == 3 + 1 + 2 + 4 + 8 + 2


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_report.json", "5_2_route.json", "6_drc.lyrdb"])
def test_missing_file_fails(results, name):
    (results / name).unlink()
    with pytest.raises(BenchError):
        read_results(results, results)


@pytest.mark.parametrize("text", [
    "",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\n",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\nfast 4.9946\n",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\nfast 4.9946 nan\n",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\nfast 4.9946 0.14x\n",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\nfast 4.9946 0.1441\nfast 4.9946 0.1441\n",
    "corner       setup_ns      hold_ns\nslow 5.0507 0.3600\ntypical 4.9946 0.1441\n",
    "slow 5.0507 0.3600\nfast 4.9946 0.1441\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(BenchError):
        read_corner_slack(text)


@pytest.mark.parametrize("name, key, value", [
    ("6_report.json", "finish__timing__hold__ws", None),
    ("6_report.json", "finish__timing__hold__ws", "0.14"),
    ("6_report.json", "finish__timing__drv__max_slew", 1.5),
    ("6_report.json", "finish__timing__drv__max_cap", -1),
    ("5_2_route.json", "detailedroute__route__drc_errors", True),
])
def test_garbled_metric_fails(results, name, key, value):
    edit_metrics(results, name, **{key: value})
    with pytest.raises(BenchError):
        read_results(results, results)


@pytest.mark.parametrize("name, key", [
    ("6_report.json", "finish__timing__setup__ws"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
])
def test_absent_metric_fails(results, name, key):
    path = results / name
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(BenchError):
        read_results(results, results)


def test_metrics_not_json_fail(results):
    (results / "6_report.json").write_text('{"finish__timing__setup__ws": 4.99')
    with pytest.raises(BenchError):
        read_results(results, results)


def test_corner_report_disagreeing_with_metrics_fails(results):
    edit_metrics(results, "6_report.json", finish__timing__hold__ws=0.2882)
    with pytest.raises(BenchError):
        read_results(results, results)


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database><cells/></report-database>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(BenchError):
        count_drc_items(text)
