# ==============================================================================
# ldo.py  netlists, ngspice runs and trim search of the command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.measure import MeasureError, read_values
from model.trim import checked_outputs, pick_code

ROOT = Path(__file__).resolve().parent.parent
TRIM_VOLTS = 27.0, 1.8
TRIM_LOAD = 1e-3
REPEAT_TOLERANCE = 10e-6

# Pivot on the largest entry of each column. At sf the ladder taps of the reference sit on a few pS,
# and with Sparse's default threshold (1e-3) the round-off on them kept code 3 from converging.
PIVOTING = "option pivrel=1"

# KLU, since with every block extracted Sparse found no operating point at one code of two mismatch
# samples at slow (its transient op then settled in the bias cell's zero-current state). The noise
# benches keep Sparse, because KLU breaks .noise.
SOLVER = ".options klu\n"

FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"unable to open|could not find a valid modelname|singular matrix|iteration limit reached|"
                     r"transient op finished")


class BenchError(RuntimeError):
    """A run that gives no figure: ngspice failed, or its output was not what was asked for."""


@dataclass(frozen=True)
class Run:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run under signoff: {', '.join(missing)} not set")
        values = {name: os.environ[name] for name in names}
        return cls(Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]),
                   float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"]), values["SIGNOFF_CORNER"])


def includes(run):
    return f"""\
.include "{run.header}"
.include "{run.netlist}"
.include "{ROOT}/top/orrtrimwake.spice"
.include "{ROOT}/benches/fixture.spice"
"""


TRIM_PINS = """
* trim pins through 10 kOhm
vt0   t0_in 0 dc 0
vt1   t1_in 0 dc 0
vt2   t2_in 0 dc 0
vt3   t3_in 0 dc 0
rt0   t0_in trim0 10k
rt1   t1_in trim1 10k
rt2   t2_in trim2 10k
rt3   t3_in trim3 10k
"""


def loop_blocks(amplifier_input="fb"):
    """The enabled blocks and the top level's wire loads; amplifier_input is the net of the ea's FB pin."""
    return f"""
* blocks of the loop as in the top level
xenbuf   vdd 0 en eni enbi enbuf
xbias    vdd 0 eni enbi ib bias
xea      vdd 0 eni enbi ib {amplifier_input} vref gate vout ea
xpass    vdd 0 eni enbi gate vout passfet
xfb      vout fb 0 fbdiv

* estimated wire loads between the blocks, as in the top level
cw_vref  vref   0      20f
cw_fb    fb     0      10f
cw_gate  gate   0      20f
cw_eni   eni    0      15f
cw_enbi  enbi   0      15f
"""


def netlist(run):
    """The macro, its load and its drivers; identical text in every run of a bench."""
    return includes(run) + SOLVER + f"""
* supply and enable
vdd   vdd   0 dc {run.vdd}
ven   en_in 0 dc 0 pwl(0 0 1u 0 1.001u {run.vdd})
xen   vdd 0 en_in en en_driver
""" + TRIM_PINS + """
* macro and load
xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap
iload vout 0 dc 0
rload vout 0 1e12
"""


def quiet_netlist(run, options=SOLVER):
    """The macro from quiet sources, with an AC unit on the supply, for the small-signal benches."""
    return includes(run) + options + f"""
* supply with an AC unit; EN from a quiet level
vdd   vdd   0 dc {run.vdd} ac 1
ven   en_in 0 dc 0
ren   en_in en 1k
""" + TRIM_PINS + """
* macro and load
xdut  vdd 0 en trim0 trim1 trim2 trim3 vout orrtrimwake
xcl   vout 0 load_cap
iload vout 0 dc 0
"""


def code_lines(code, vdd):
    """alter lines that set the TRIM sources to a code."""
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is outside 0..15")
    return [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def conditions_lines(temp, vdd, load):
    return [f"option temp={temp}", f"alter vdd dc={vdd}", f"alter iload dc={load}"]


def ngspice(run, name, control, circuit=None, minutes=30):
    """Run a netlist (ldo's own by default) with a .control part; return ngspice's output, or raise BenchError."""
    circuit = netlist(run) if circuit is None else circuit
    deck = run.folder / f"{name}.sp"
    log = run.folder / f"{name}.log"
    deck.write_text(f"* orrtrimwake {name}\n{circuit}\n.control\nset wr_singlescale\n"
                    + "\n".join(control) + "\n.endc\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run {name} took over {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice run {name} exited with {done.returncode}; see {log}")
    if bad := FAILURE.search(text):
        raise BenchError(f"ngspice run {name} failed: {bad.group(0).strip()}; see {log}")
    return text


def values(text, names, run_name):
    try:
        return read_values(text, names)
    except MeasureError as error:
        raise BenchError(f"run {run_name}: {error}") from None


def trim_search(run, temp=TRIM_VOLTS[0], vdd=TRIM_VOLTS[1], load=TRIM_LOAD, circuit=None):
    """VOUT at all sixteen codes, EN high, one mismatch draw; code 8 is read twice.

    A circuit handed in must name its sources as ldo's netlist does (vdd, ven, iload, vt0-vt3).
    The bench runs its own analysis on the same text, so that ngspice draws the same mismatch
    sample in both runs.
    """
    control = [PIVOTING] + conditions_lines(temp, vdd, load) + [f"alter ven dc={vdd}"]
    for code, label in [*((code, f"vout_c{code}") for code in range(16)), (8, "vout_c8_again")]:
        control += code_lines(code, vdd) + ["op", f"let {label} = v(vout)", f"print {label}"]
    text = ngspice(run, "trim_search", control, circuit)
    found = values(text, [f"vout_c{code}" for code in range(16)] + ["vout_c8_again"], "trim_search")
    check_same_circuit(found["vout_c8"], found["vout_c8_again"], 8)
    return checked_outputs({code: found[f"vout_c{code}"] for code in range(16)})


def trimmed_lines(code):
    """Set the picked code at the trim conditions and read VOUT again as vout_trimmed."""
    temp, vdd = TRIM_VOLTS
    return [PIVOTING] + code_lines(code, vdd) + conditions_lines(temp, vdd, TRIM_LOAD) + [
        f"alter ven dc={vdd}", "op", "let vout_trimmed = v(vout)", "print vout_trimmed"]


def trimmed_start(run, circuit=None):
    """Trim search and picked code, then control lines that set that code, read VOUT again
    as vout_trimmed, and move to the corner's temperature and supply with EN high."""
    outputs = trim_search(run, circuit=circuit)
    code = pick_code(outputs)
    control = trimmed_lines(code) + [f"option temp={run.temp}", f"alter vdd dc={run.vdd}", f"alter ven dc={run.vdd}"]
    return outputs, code, control + code_lines(code, run.vdd)


def check_same_circuit(searched, again, code):
    """A code read twice must give one VOUT, or the readings saw different circuits."""
    if abs(again - searched) > REPEAT_TOLERANCE:
        raise BenchError(f"code {code} read {searched:.6f} V in the search and {again:.6f} V later: "
                         "the readings did not see one circuit")


def main(bench, name):
    """Run a bench's main and turn a BenchError into a failing exit with its reason."""
    try:
        bench()
    except BenchError as error:
        sys.exit(f"{name}: {error}")


def report(figures):
    """Print figures as 'name = number' lines, the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
