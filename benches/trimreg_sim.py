# ==============================================================================
# trimreg_sim.py  trimreg testbench in Icarus: compile, run, counts
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from benches import ldo

SOURCES = [ldo.ROOT / "logic" / "trimreg.sv", ldo.ROOT / "benches" / "trimreg_tb.sv"]
TOP = "trimreg_tb"
COUNTS = "failures", "reset_unknowns"
END_LINE = "trimreg_tb: end of run"
LISTED = re.compile(r"^  \s*\d+\.\d+ s  ")
COMPILE_MINUTES = 2
RUN_MINUTES = 20

# The default counts, then a set with counts of 0 that the defaults never reach: no core
# timer at all, and a plain write with no floor that settles on its own edge.
CONFIGURATIONS = {
    "default": {},
    "zero_counts": {"PLAIN_MIN_CYCLES": 0, "CORE_TICKS_POWER": 0, "TAP_TICKS_POWER": 3,
                    "CORE_TICKS_DRIVEN": 0, "TAP_TICKS_DRIVEN": 2, "CORE_TICKS_PLAIN": 0,
                    "TAP_TICKS_PLAIN": 0},
}


def work_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise ldo.BenchError("SIGNOFF_DIR is not set; run under signoff or set it to a work folder")
    folder = Path(name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ldo.BenchError(f"{name} is not installed")
    return path


def run(command, folder, log, minutes):
    """Run a tool in folder and return its standard output; any exit but 0 raises BenchError."""
    name = Path(command[0]).name
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise ldo.BenchError(f"{name} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ldo.BenchError(f"{name} took over {minutes} minutes and was stopped") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise ldo.BenchError(f"{name} was killed by signal {-done.returncode}; see {log}")
    if done.returncode != 0:
        raise ldo.BenchError(f"{name} exited with {done.returncode}; see {log}")
    return done.stdout


def read_counts(text):
    """{name: count} from the testbench's output.

    Each count must stand exactly once as 'name = integer', ahead of the end line, and the
    end line exactly once; anything else means the run did not finish as written.
    """
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip() == END_LINE]
    if not ends:
        raise ldo.BenchError("the testbench did not reach its end")
    if len(ends) > 1:
        raise ldo.BenchError(f"the testbench printed its end line {len(ends)} times")
    counts = {}
    for name in COUNTS:
        found = [(index, line) for index, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
        if not found:
            raise ldo.BenchError(f"the testbench printed no {name} line")
        if len(found) > 1:
            raise ldo.BenchError(f"the testbench printed {name} {len(found)} times")
        index, line = found[0]
        match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
        if not match:
            raise ldo.BenchError(f"unreadable count: {line.strip()!r}")
        if index > ends[0]:
            raise ldo.BenchError(f"{name} was printed after the end line")
        counts[name] = int(match.group(1))
    return counts


def failed_checks(text):
    """The testbench's list of failed checks."""
    return [line.strip() for line in text.splitlines() if LISTED.match(line)]


def run_configuration(name, parameters, folder, iverilog, vvp):
    """Counts of one configuration of the testbench, with its failed checks on stderr."""
    program = folder / f"trimreg_sim_{name}.vvp"
    program.unlink(missing_ok=True)
    overrides = [f"-P{TOP}.{parameter}={value}" for parameter, value in parameters.items()]
    run([iverilog, "-g2012", "-s", TOP, *overrides, "-o", str(program), *map(str, SOURCES)],
        folder, folder / f"trimreg_sim_{name}_compile.log", COMPILE_MINUTES)
    text = run([vvp, "-n", str(program)], folder, folder / f"trimreg_sim_{name}.log", RUN_MINUTES)
    counts = read_counts(text)
    for line in failed_checks(text):
        print(f"{name}: {line}", file=sys.stderr)
    return counts


def main():
    folder = work_folder()
    iverilog, vvp = tool("iverilog"), tool("vvp")
    totals = dict.fromkeys(COUNTS, 0)
    for name, parameters in CONFIGURATIONS.items():
        counts = run_configuration(name, parameters, folder, iverilog, vvp)
        for count in COUNTS:
            totals[count] += counts[count]
    ldo.report(totals)


if __name__ == "__main__":
    ldo.main(main, "trimreg_sim")
