# ==============================================================================
# ldo.py  netlists, ngspice runs and trim search of the command benches
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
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


# ==============================================================================
# Rails
# ==============================================================================
@dataclass(frozen=True)
class Rail:
    """One rail of the macro: its instance, the suffix of its pins and bench sources, and its seed offset."""
    name: str
    instance: str
    suffix: str
    seed_offset: int


# The two rails of one die draw independent mismatch. A one-rail bench of the synthesizer's rail
# adds 1000 to the sample's seed, so its draws are never those of the RF rail's bench.
RAILS = {
    "rf":  Rail("rf",  "xrf",  "",     0),
    "syn": Rail("syn", "xsyn", "_syn", 1000),
}


def other(rail):
    return RAILS["syn" if rail.name == "rf" else "rf"]


def parse_arguments(arguments=None):
    """--rail (rf or syn) and --assembled (the macro's own extraction) of a command bench."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--rail", choices=sorted(RAILS), default="rf")
    parser.add_argument("--assembled", action="store_true")
    try:
        parsed = parser.parse_args(arguments)
    except SystemExit:
        raise BenchError(f"unreadable arguments: {arguments if arguments is not None else sys.argv[1:]}") from None
    return RAILS[parsed.rail], parsed.assembled


def rail_from_arguments(arguments=None):
    return parse_arguments(arguments)[0]


@dataclass(frozen=True)
class Run:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    corner: str
    seed: int | None = None
    rail: Rail = field(default=RAILS["rf"])
    # True when the netlist is the assembled macro's flat extraction (signoff/macro.toml)
    assembled: bool = False

    @classmethod
    def from_environment(cls, arguments=None):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"run under signoff: {', '.join(missing)} not set")
        values = {name: os.environ[name] for name in names}
        # empty at a nominal run, a whole number at a mismatch sample
        seed = os.environ.get("SIGNOFF_SEED", "")
        if seed and not seed.isdigit():
            raise BenchError(f"SIGNOFF_SEED = {seed!r} is not a whole number")
        return cls(Path(values["SIGNOFF_HEADER"]), Path(values["SIGNOFF_NETLIST"]), Path(values["SIGNOFF_DIR"]),
                   float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"]), values["SIGNOFF_CORNER"],
                   int(seed) if seed else None, *parse_arguments(arguments))


SEED_OPTION = re.compile(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)(\d+)")


def rail_header(run):
    """The corner's header; a mismatch sample of the synthesizer's rail gets its own seed in a copy.

    ngspice takes the first seed option of a deck and ignores later ones, so the copy changes the
    header's own line rather than adding one.
    """
    if run.seed is None or not run.rail.seed_offset:
        return run.header
    text = run.header.read_text()
    found = SEED_OPTION.findall(text)
    if len(found) != 1 or int(found[0][1]) != run.seed:
        raise BenchError(f"{run.header}: expected one seed option of {run.seed}, found {[int(f[1]) for f in found]}")
    header = run.folder / f"header_{run.rail.name}.spice"
    header.write_text(SEED_OPTION.sub(lambda match: f"{match.group(1)}{run.seed + run.rail.seed_offset}", text))
    return header


ASSEMBLED = re.compile(r"(?im)^\.subckt\s+orrtrimwake\s")


def includes(run):
    """Models, cells, top level and fixtures; the assembled extraction brings its own top level
    and wires, so it takes neither the top level's text nor the wire loads."""
    files = [rail_header(run), run.netlist]
    if run.assembled:
        if not ASSEMBLED.search(run.netlist.read_text()):
            raise BenchError(f"{run.netlist} holds no extracted orrtrimwake: --assembled needs signoff/macro.toml")
        files += [ROOT / "benches" / "fixture.spice"]
    else:
        files += [ROOT / "top" / "orrtrimwake.spice", ROOT / "benches" / "fixture.spice",
                  ROOT / "benches" / "wire_loads.spice"]
    return "".join(f'.include "{path}"\n' for path in files)


WIRED_NETS = ("vref", "fb", "gate", "eni", "enbi", "ib", "sel", "pw")


def wire_loads(prefix, rail, name="xwires", ground="0"):
    """The wire loads of one rail (benches/wire_loads.spice), on its inner nets below the instance path prefix."""
    nets = " ".join(f"{prefix}.{net}" for net in WIRED_NETS)
    return f"{name} {nets} {ground} wire_loads_{rail.name}\n"


def wire_load(rail, net):
    """One wire load of a rail from benches/wire_loads.spice, as its value text ("18.91f")."""
    path = ROOT / "benches" / "wire_loads.spice"
    body = re.search(rf"(?ims)^\.subckt\s+wire_loads_{rail.name}\b(.*?)^\.ends\b", path.read_text())
    found = body and re.search(rf"(?im)^cw_{net}\s+\S+\s+\S+\s+(\S+)\s*$", body.group(1))
    if not found:
        raise BenchError(f"{path}: no {net} wire load for the {rail.name} rail")
    return found.group(1)


def inner(run, rail, net):
    """A rail's inner net of the macro instance xdut: xdut.xrf.vref, or xdut.xrf_vref in the flat
    assembled extraction, where Magic joins the path with underscores."""
    return f"xdut.{rail.instance}_{net}" if run.assembled else f"xdut.{rail.instance}.{net}"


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


def loop_blocks(rail, amplifier_input="fb"):
    """The enabled blocks of one rail and its wire loads; amplifier_input is the net of the ea's FB pin."""
    return f"""
* blocks of the loop as in the rail
xenbuf   vdd 0 en eni enbi enbuf
xbias    vdd 0 eni enbi ib bias
xea      vdd 0 eni enbi ib {amplifier_input} vref gate vout ea
xpass    vdd 0 eni enbi gate vout passfet
xfb      vout fb 0 fbdiv
* no reference here: the wires of SEL and PW go to ground
xwires   vref fb gate eni enbi ib 0 0 0 wire_loads_{rail.name}
"""


def rail_under_test(rail):
    """One rail (the one-rail subcircuit), its wire loads and its load."""
    return """
* one rail and its load, its assist idle
xdut  vdd 0 en trim0 trim1 trim2 trim3 0 0 0 0 vout tick tick_tap rail
""" + wire_loads("xdut", rail) + """xcl   vout 0 load_cap
iload vout 0 dc 0
"""


def netlist(run):
    """One rail, its load and its drivers; identical text in every run of a bench."""
    return includes(run) + SOLVER + f"""
* supply and enable
vdd   vdd   0 dc {run.vdd}
ven   en_in 0 dc 0 pwl(0 0 1u 0 1.001u {run.vdd})
xen   vdd 0 en_in en en_driver
""" + TRIM_PINS + rail_under_test(run.rail) + """rload vout 0 1e12
"""


def quiet_netlist(run, options=SOLVER):
    """One rail from quiet sources, with an AC unit on the supply, for the small-signal benches."""
    return includes(run) + options + f"""
* supply with an AC unit; EN from a quiet level
vdd   vdd   0 dc {run.vdd} ac 1
ven   en_in 0 dc 0
ren   en_in en 1k
""" + TRIM_PINS + rail_under_test(run.rail)


def macro_pins(rail, vdd, enable_at=None, ground="0", waves=None, wires=True):
    """Enable driver, trim sources and load of one rail of the whole macro, named with the rail's suffix.

    enable_at puts a 1 ns EN edge at that time in a transient; waves gives other sources a transient
    function by base name ("ven", "vt0".."vt3", "iload"). Loads and wire loads return to ground; wires=False
    leaves the wire loads out, for the assembled extraction that holds its own wires.
    """
    s = rail.suffix
    waves = dict(waves or {})
    if enable_at is not None:
        waves["ven"] = f"pwl(0 0 {enable_at:.10g} 0 {enable_at + 1e-9:.10g} {vdd})"
    unknown = set(waves) - {"ven", "iload", *(f"vt{bit}" for bit in range(4))}
    if unknown:
        raise BenchError(f"no source named {sorted(unknown)} on a rail")

    def wave(name):
        return f" {waves[name]}" if name in waves else ""

    # Each logic source also drives 100 kOhm to ground. Its branch current is otherwise a few fA of
    # gate current, which the isolation bench's transient could not converge on at abstol 1e-17.
    trims = "".join(f"vt{bit}{s} t{bit}{s}_in 0 dc 0{wave(f'vt{bit}')}\nrt{bit}{s} t{bit}{s}_in trim{s}{bit} 10k\n"
                    f"rlt{bit}{s} t{bit}{s}_in 0 100k\n" for bit in range(4))
    return f"""
* {rail.name} rail: enable, trim pins through 10 kOhm, load
ven{s} en{s}_in 0 dc 0{wave("ven")}
rlen{s} en{s}_in 0 100k
xen{s} vdd 0 en{s}_in en{s} en_driver
{trims}xcl{s} vout{s} {ground} load_cap
iload{s} vout{s} {ground} dc 0{wave("iload")}
rload{s} vout{s} {ground} 1e12
""" + (wire_loads(f"xdut.{rail.instance}", rail, f"xwires{s}", ground) if wires else "")


def macro_netlist(run, supply=None, woken=None, enable_at=1e-6, pins=("vdd", "0"), waves=None):
    """Both rails of the macro, each with its own drivers and load.

    supply lines replace the plain source; pins are the macro's VDD and VSS nets; the woken rail's EN
    has an edge at enable_at; waves holds each rail's transient sources by suffix, as macro_pins takes them.
    """
    supply = supply or f"vdd vdd 0 dc {run.vdd}\n"
    waves = waves or {}
    pins_text = [macro_pins(rail, run.vdd, enable_at if rail == woken else None, pins[1], waves.get(rail.suffix),
                            wires=not run.assembled)
                 for rail in RAILS.values()]
    return includes(run) + SOLVER + "\n* supply\n" + supply + "".join(pins_text) + f"""
* macro
xdut {pins[0]} {pins[1]} en trim0 trim1 trim2 trim3 {pins[1]} {pins[1]} {pins[1]} {pins[1]} vout tick tick_tap en_syn trim_syn0 trim_syn1 trim_syn2 trim_syn3 {pins[1]} {pins[1]} {pins[1]} {pins[1]} vout_syn tick_syn tick_tap_syn orrtrimwake
"""


def code_lines(code, vdd, suffix=""):
    """alter lines that set one rail's TRIM sources to a code."""
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is outside 0..15")
    return [f"alter vt{bit}{suffix} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def conditions_lines(temp, vdd, load, suffixes=("",)):
    return [f"option temp={temp}", f"alter vdd dc={vdd}"] + [f"alter iload{s} dc={load}" for s in suffixes]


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


def search(run, temp, vdd, load, circuit, suffixes):
    """VOUT of each rail named by its suffix at all sixteen codes, every rail enabled and at one code.

    One mismatch draw; code 8 is read twice. The rails share only the supply, so stepping them
    together gives each rail's own curve.
    """
    control = [PIVOTING] + conditions_lines(temp, vdd, load, suffixes) + [f"alter ven{s} dc={vdd}" for s in suffixes]
    for code, tag in [*((code, f"c{code}") for code in range(16)), (8, "c8_again")]:
        control += [line for s in suffixes for line in code_lines(code, vdd, s)] + ["op"]
        for s in suffixes:
            control += [f"let vout{s}_{tag} = v(vout{s})", f"print vout{s}_{tag}"]
    text = ngspice(run, "trim_search", control, circuit)
    found = {}
    for s in suffixes:
        read = values(text, [f"vout{s}_c{code}" for code in range(16)] + [f"vout{s}_c8_again"], "trim_search")
        check_same_circuit(read[f"vout{s}_c8"], read[f"vout{s}_c8_again"], 8)
        found[s] = checked_outputs({code: read[f"vout{s}_c{code}"] for code in range(16)})
    return found


def trim_search(run, temp=TRIM_VOLTS[0], vdd=TRIM_VOLTS[1], load=TRIM_LOAD, circuit=None):
    """VOUT of one rail at all sixteen codes, EN high, one mismatch draw; code 8 is read twice.

    A circuit handed in must name its sources as ldo's netlist does (vdd, ven, iload, vt0-vt3).
    The bench runs its own analysis on the same text, so that ngspice draws the same mismatch
    sample in both runs.
    """
    return search(run, temp, vdd, load, circuit, ("",))[""]


def trimmed_lines(codes):
    """Set each rail's picked code at the trim conditions and read its VOUT again as vout_trimmed."""
    temp, vdd = TRIM_VOLTS
    control = [PIVOTING] + [line for s, code in codes.items() for line in code_lines(code, vdd, s)]
    control += conditions_lines(temp, vdd, TRIM_LOAD, tuple(codes)) + [f"alter ven{s} dc={vdd}" for s in codes]
    control += ["op"]
    for s in codes:
        control += [f"let vout{s}_trimmed = v(vout{s})", f"print vout{s}_trimmed"]
    return control


def corner_lines(run, codes):
    """Move to the corner's temperature and supply with every searched rail enabled at its code."""
    control = [f"option temp={run.temp}", f"alter vdd dc={run.vdd}"] + [f"alter ven{s} dc={run.vdd}" for s in codes]
    return control + [line for s, code in codes.items() for line in code_lines(code, run.vdd, s)]


def trimmed_start(run, circuit=None):
    """Trim search and picked code of one rail, then control lines that set that code, read VOUT
    again as vout_trimmed, and move to the corner's temperature and supply with EN high."""
    outputs = trim_search(run, circuit=circuit)
    code = pick_code(outputs)
    return outputs, code, trimmed_lines({"": code}) + corner_lines(run, {"": code})


def trimmed_macro(run, circuit, options=()):
    """Both rails of the macro trimmed by one search: {suffix: outputs}, {suffix: code}, control lines
    as trimmed_start's, with vout_trimmed and vout_syn_trimmed read again. options are ngspice
    option lines set after that reading, before the move to the corner."""
    # With both assists idle, the follower's held tail and its drains float at the femtoampere
    # level, and at slow the macro's operating point at the corner can be lost to a transient op;
    # the benches that meet it pass a convergence option here. The search and the reading after
    # it run without, so that they read one circuit
    suffixes = tuple(rail.suffix for rail in RAILS.values())
    outputs = search(run, *TRIM_VOLTS, TRIM_LOAD, circuit, suffixes)
    codes = {s: pick_code(outputs[s]) for s in suffixes}
    return outputs, codes, [PIVOTING] + trimmed_lines(codes) + list(options) + corner_lines(run, codes)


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
