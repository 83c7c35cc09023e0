# ==============================================================================
# trimreg_flow.py  trimreg through ORFS on sky130hd, slack and violations
# ==============================================================================
import json
import math
import os
import re
import shutil
import signal
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from benches.ldo import BenchError, main, report

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "trimreg" / "config.mk"
DESIGN = Path("sky130hd") / "trimreg" / "base"
CORNERS = ("slow", "fast")
MINUTES = 20
AGREEMENT_NS = 1e-3

# make lvs is left out because it fails as installed: the flow's KLayout deck
# stops in the cells' CDL (pin count mismatch in macro_sparecell).
TARGETS = ["all", "drc"]

ROUTE_COUNTS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
FINISH_COUNTS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
FINISH_SLACKS = ["finish__timing__setup__ws", "finish__timing__hold__ws"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------
def required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def flow_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)

    # yosys-abc hangs where TMPDIR is long or TERM is unset or dumb.
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def run_flow(work):
    """Synthesis to routed GDS and KLayout DRC, under work; raise BenchError unless make ends cleanly."""
    flow_home = Path(required("FLOW_HOME"))
    required("PDK_ROOT")
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no ORFS Makefile in {flow_home}")
    if shutil.which("make") is None:
        raise BenchError("make is not installed")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *TARGETS]
    log = work / "make.log"

    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=flow_environment(), stdout=output,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=60 * MINUTES)
        except subprocess.TimeoutExpired:
            stop(process)
            raise BenchError(f"the flow took over {MINUTES} minutes; see {log}") from None
    if code != 0:
        raise BenchError(f"the flow exited with {code}; see {log}")


def stop(process):
    """End the flow's own process group, politely first."""
    for sent in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, sent)
        except ProcessLookupError:
            return
        try:
            process.wait(timeout=10)
            return
        except subprocess.TimeoutExpired:
            continue


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------
def number(word, what):
    if not re.fullmatch(NUMBER, word):
        raise BenchError(f"{what}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise BenchError(f"{what}: '{word}' is not finite")
    return value


def read_corner_slack(text):
    """{corner: (setup_ns, hold_ns)} from the hook's table, one row for each corner."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "setup_ns", "hold_ns"]:
        raise BenchError("corner slack report has no header 'corner setup_ns hold_ns'")
    found = {}
    for words in lines[1:]:
        if len(words) != 3:
            raise BenchError(f"corner slack report: unread line '{' '.join(words)}'")
        corner, setup, hold = words
        if corner not in CORNERS:
            raise BenchError(f"corner slack report: unknown corner {corner}")
        if corner in found:
            raise BenchError(f"corner slack report: corner {corner} twice")
        found[corner] = number(setup, f"{corner} setup"), number(hold, f"{corner} hold")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"corner slack report: no row for {', '.join(missing)}")
    return found


def worst_slack(corners):
    """Worst setup and hold slack over the corners."""
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_metrics(text, names, source):
    """{name: value} of a metrics JSON; each name must be there with a finite number."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{source} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{source} holds no metrics object")
    found = {}
    for name in names:
        if name not in metrics:
            raise BenchError(f"{source} has no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {value!r} is not a finite number")
        found[name] = value
    return found


def count(value, name):
    if value < 0 or value != int(value):
        raise BenchError(f"{name} = {value} is not a count")
    return int(value)


def count_drc_items(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise BenchError("KLayout DRC report has no item list")
    return len(items.findall("item"))


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"missing flow output: {error}") from None


def read_results(reports, logs):
    """The three figures from the flow's final reports and metrics.

    Violations count detailed-routing DRC markers, nets that break the antenna
    rule after routing, max slew, capacitance and fanout violations at the
    final timing, and KLayout DRC markers in the GDS.
    """
    corners = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    setup, hold = worst_slack(corners)

    finish = read_metrics(read_text(logs / "6_report.json"), FINISH_SLACKS + FINISH_COUNTS, "6_report.json")
    route = read_metrics(read_text(logs / "5_2_route.json"), ROUTE_COUNTS, "5_2_route.json")

    # cross-check against the flow's own worst over all corners
    for name, value in zip(FINISH_SLACKS, (setup, hold)):
        if abs(finish[name] - value) > AGREEMENT_NS:
            raise BenchError(f"{name} = {finish[name]} disagrees with the corners' worst {value}")

    violations = sum(count(route[name], name) for name in ROUTE_COUNTS)
    violations += sum(count(finish[name], name) for name in FINISH_COUNTS)
    violations += count_drc_items(read_text(reports / "6_drc.lyrdb"))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench():
    work = Path(required("SIGNOFF_DIR")).resolve() / "orfs"
    run_flow(work)
    report(read_results(work / "reports" / DESIGN, work / "logs" / DESIGN))


if __name__ == "__main__":
    main(bench, "trimreg_flow")
