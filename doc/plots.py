# ==============================================================================
# plots.py  datasheet curves from a sign-off run folder
# ==============================================================================
"""Draw the trim curves and the wake transient of one sign-off run.

Reads the trim bench's printed figures (trim/CORNER_temp_27/command.log) and the
wake bench's waveform (wake/CORNER/wake.txt) under RUN/spec, and writes small
PNGs into doc/. Fails if a corner's output is missing.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import read_table, read_values  # noqa: E402

CORNERS = ["slow", "tt", "fast"]


def finish(figure, axes, xlabel, ylabel, title, path):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def trim_curves(spec, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        text = (spec / "trim" / f"{corner}_temp_27" / "command.log").read_text()
        values = read_values(text, [f"vout_c{code}" for code in range(16)])
        axes.plot(range(16), [values[f"vout_c{code}"] for code in range(16)], marker="o", markersize=3, label=corner)
    axes.axhspan(1.188, 1.212, color="0.9", label="1.2 V +/- 12 mV")
    finish(figure, axes, "trim code", "VOUT at 1 mA, 27 C (V)", f"Trim curves at 27 C, 1 mA, corner supply\n{label}",
           out / "trim_curves.png")


def wake_transient(spec, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        times, vout, enable, _ = read_table(spec / "wake" / corner / "wake.txt", 3)
        axes.plot([time * 1e6 for time in times], vout, label=f"VOUT {corner}")
    axes.plot([time * 1e6 for time in times], enable, color="0.6", linestyle="--", label="EN (fast)")
    finish(figure, axes, "time (us)", "V", f"Wake from power-down at 1 mA\n{label}", out / "wake.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/orrtrimwake")
    parser.add_argument("--label", required=True, help="name of the run for the titles")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec, out = Path(arguments.run) / "spec", Path(arguments.out)
    trim_curves(spec, out, arguments.label)
    wake_transient(spec, out, arguments.label)


if __name__ == "__main__":
    main()
