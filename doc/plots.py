# ==============================================================================
# plots.py  datasheet curves from a sign-off run folder
# ==============================================================================
"""Draw the datasheet's curves from one sign-off run.

Reads, under RUN/spec, the trim bench's printed figures (trim/CORNER_temp_27/command.log),
the wake bench's waveform (wake/CORNER/wake.txt), the reference's power-on
(ref_start/CORNER/power_on.txt), the stability bench's probe runs
(stability/CORNER/voltage_*.txt, current_*.txt) and the psrr bench's sweep
(psrr/CORNER/psrr.txt), and writes small PNGs into doc/. Fails if a corner's output is missing.
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.measure import read_complex_table, read_table, read_values, tian_return_ratio, \
    unwrapped_degrees  # noqa: E402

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


def loop_gain(spec, out, label):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5, 4.6), dpi=100, sharex=True)
    for tag, name in (("0ma", "0 mA"), ("0p1ma", "0.1 mA"), ("1ma", "1 mA"), ("5ma", "5 mA")):
        folder = spec / "stability" / "tt"
        frequencies, v_voltage, i_voltage = read_complex_table(folder / f"voltage_{tag}.txt", 2)
        _, v_current, i_current = read_complex_table(folder / f"current_{tag}.txt", 2)
        loop = tian_return_ratio((v_voltage, i_voltage), (v_current, i_current))
        gain_axes.semilogx(frequencies, [20 * math.log10(abs(value)) for value in loop], label=name)
        phase_axes.semilogx(frequencies, unwrapped_degrees(loop), label=name)
    gain_axes.axhline(0, color="0.6", linewidth=0.7)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.set_ylim(-40, 80)
    gain_axes.set_title(f"Loop gain at tt, trimmed code\n{label}", fontsize=9)
    gain_axes.legend(fontsize=8)
    phase_axes.axhline(-180, color="0.6", linewidth=0.7)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png")


def supply_rejection(spec, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in CORNERS:
        frequencies, vout = read_complex_table(spec / "psrr" / corner / "psrr.txt", 1)
        axes.semilogx(frequencies, [-20 * math.log10(abs(value)) for value in vout], label=corner)
    axes.axhline(24, color="0.6", linestyle="--", label="24 dB at 100 kHz")
    axes.axvline(1e5, color="0.8", linewidth=0.7)
    finish(figure, axes, "frequency (Hz)", "supply rejection (dB)", f"Supply rejection at 1 mA, trimmed code\n{label}",
           out / "psrr.png")


def power_on(spec, out, label):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        rows = [row for row in zip(*read_table(spec / "ref_start" / corner / "power_on.txt", 3)) if row[0] > 0]
        times, vref, vmid, body = zip(*rows)
        axes.plot(times, vref, color=colour, label=f"VREF {corner}")
        axes.plot(times, vmid, color=colour, linestyle="--", label=f"VMID {corner}")
        axes.plot(times, body, color=colour, linestyle=":", label=f"PW {corner}")
    axes.set_xscale("log")
    finish(figure, axes, "time after the start of the supply ramp (s)", "V",
           f"Reference power-on at code 8, EN low\n{label}", out / "power_on.png")
    axes.legend(fontsize=6, ncol=3)
    figure.savefig(out / "power_on.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/orrtrimwake")
    parser.add_argument("--label", required=True, help="name of the run for the titles")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec, out = Path(arguments.run) / "spec", Path(arguments.out)
    trim_curves(spec, out, arguments.label)
    wake_transient(spec, out, arguments.label)
    power_on(spec, out, arguments.label)
    loop_gain(spec, out, arguments.label)
    supply_rejection(spec, out, arguments.label)


if __name__ == "__main__":
    main()
