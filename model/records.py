# ==============================================================================
# records.py  long model records: temperature, trim curves, noise
# ==============================================================================
"""Long records through the model, outside CI.

The parameters of one rail come from its model bench (model, or model_syn for --rail syn),
run here at tt, slow and fast through `signoff sim`, or from that bench in a sign-off run
folder (--run). Writes build/records/RAIL/ (tables and a summary) and the curves
vout_temperature.png and noise_spectrum.png, into doc/ for the RF rail.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ldo_model import CODES, RAILS, TRIM_TEMP, ModelError, read_parameter_file  # noqa: E402
from model.trim import TARGET_VOLTS, pick_code  # noqa: E402

CORNERS = ("tt", "slow", "fast")
BENCHES = {"rf": "model", "syn": "model_syn"}
TEMPERATURES = [float(temp) for temp in np.arange(0.0, 70.1, 5.0)]
TEMPERATURE_BUDGET = 18e-3
NOISE_BAND = 100.0, 1e6
NOISE_STRETCH = 150e-6


# ==============================================================================
# Parameters' run
# ==============================================================================
def sim_folder(rail):
    return ROOT / f"build/signoff/orrtrimwake.sim.{BENCHES[rail]}"


def run_model_bench(rail):
    command = ["signoff", "sim", "signoff/orrtrimwake.toml", BENCHES[rail], "--corner", ",".join(CORNERS), "-j", "3"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")
    if done.returncode != 0:
        sys.exit(f"records: the {BENCHES[rail]} bench failed:\n{done.stderr}")


def load(folder, rail, corner):
    path = folder / "spec" / BENCHES[rail] / corner / "model_parameters.json"
    try:
        return read_parameter_file(path, rail, corner)
    except ModelError as error:
        sys.exit(f"records: no parameters for the {rail} rail at {corner}: {error}")


def source_label(rail):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    name = commit.stdout.strip() or "unknown commit"
    return f"model, parameters from bench {BENCHES[rail]} of signoff sim on {name}{' with local changes' if changed.stdout.strip() else ''}"


# ==============================================================================
# Records
# ==============================================================================
def temperature_record(models):
    rows, summary = [], {}
    for corner, model in models.items():
        trimmed = pick_code({code: model.vout(code) for code in CODES})
        for code in CODES:
            curve = [model.vout(code, temp=temp) for temp in TEMPERATURES]
            rows += [(corner, code, temp, vout) for temp, vout in zip(TEMPERATURES, curve)]
            if code == trimmed:
                centre = model.vout(code, temp=TRIM_TEMP)
                drift = max((vout - centre for vout in curve), key=abs)
                summary[corner] = {"code": code, "vout_27c": centre, "vout_min": min(curve), "vout_max": max(curve),
                                   "drift_mv": drift * 1e3, "within_budget": abs(drift) <= TEMPERATURE_BUDGET}
    return rows, summary


def trim_record(models):
    summary = {}
    for corner, model in models.items():
        curve = [model.vout(code) for code in CODES]
        steps = np.diff(curve)
        code = pick_code(dict(enumerate(curve)))
        summary[corner] = {"vout": curve, "range_mv": (curve[-1] - curve[0]) * 1e3, "max_step_mv": float(steps.max()) * 1e3,
                           "monotonic": bool((steps > 0).all()), "code": code,
                           "residual_mv": (curve[code] - TARGET_VOLTS) * 1e3}
    return summary


def noise_record(noises):
    summary = {}
    for corner, noise in noises.items():
        summary[corner] = {part: noise.integral(*NOISE_BAND, part=part) * 1e6
                           for part in ("total", "reference", "loop", "divider")}
        summary[corner]["meets_stretch"] = bool(summary[corner]["total"] <= NOISE_STRETCH * 1e6)
    return summary


# ==============================================================================
# Curves
# ==============================================================================
def plot(models, noises, label, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 3, figsize=(8, 3.2), dpi=100, sharey=True)
    for axes, (corner, model) in zip(panels, models.items()):
        trimmed = pick_code({code: model.vout(code) for code in CODES})
        for code in CODES:
            style = {"color": "C3", "linewidth": 1.8} if code == trimmed else {"color": "0.6", "linewidth": 0.7}
            axes.plot(TEMPERATURES, [model.vout(code, temp=temp) for temp in TEMPERATURES], **style)
        axes.axhspan(1.2 - 0.036, 1.2 + 0.036, color="0.92")
        axes.set_title(f"{corner} (code {trimmed} red)", fontsize=9)
        axes.set_xlabel("temperature (C)")
    panels[0].set_ylabel("VOUT at 1.8 V, 1 mA (V)")
    figure.suptitle(f"VOUT against temperature at every code\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "vout_temperature.png")

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    noise = noises["tt"]
    parts = noise.output()
    for part, style in (("total", "-"), ("reference", "--"), ("loop", ":"), ("divider", "-.")):
        axes.loglog(noise.frequency, np.sqrt(parts[part]) * 1e9, style, label=part)
    axes.axvspan(*NOISE_BAND, color="0.94")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title(f"Output noise at tt, 1 mA, code 8 reference\n{label}", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", help="sign-off run folder to read the parameters from, e.g. build/signoff/orrtrimwake")
    parser.add_argument("--label", help="name of that run, for the titles (needed with --run)")
    parser.add_argument("--rail", choices=RAILS, default="rf")
    parser.add_argument("--out", help="folder of the curves (default doc/ for the RF rail, build/records/syn otherwise)")
    arguments = parser.parse_args()
    rail = arguments.rail
    records_folder = ROOT / "build/records" / rail
    out = Path(arguments.out) if arguments.out else ROOT / "doc" if rail == "rf" else records_folder

    if arguments.run:
        if not arguments.label:
            parser.error("--run needs --label, the name of the run")
        folder, label = Path(arguments.run), f"model, parameters from bench {BENCHES[rail]} of the {arguments.label}"
    else:
        run_model_bench(rail)
        folder, label = sim_folder(rail), source_label(rail)
    loaded = {corner: load(folder, rail, corner) for corner in CORNERS}
    models = {corner: pair[0] for corner, pair in loaded.items()}
    noises = {corner: pair[1] for corner, pair in loaded.items()}

    rows, temperature = temperature_record(models)
    records = {"source": label, "temperature": temperature, "trim": trim_record(models), "noise": noise_record(noises)}
    records_folder.mkdir(parents=True, exist_ok=True)
    (records_folder / "vout_temperature.csv").write_text(
        "corner,code,temp_c,vout_v\n" + "".join(f"{c},{k},{t:g},{v:.6f}\n" for c, k, t, v in rows))
    (records_folder / "records.json").write_text(json.dumps(records, indent=1))
    out.mkdir(parents=True, exist_ok=True)
    plot(models, noises, label, out)

    print(f"records ({label})")
    for corner, entry in temperature.items():
        verdict = "within" if entry["within_budget"] else "OUTSIDE"
        print(f"  {corner:5s} code {entry['code']:2d}: VOUT {entry['vout_min']:.4f}-{entry['vout_max']:.4f} V over "
              f"0-70 C, drift {entry['drift_mv']:+.1f} mV, {verdict} the +/-18 mV temperature budget")
    for corner, entry in records["trim"].items():
        print(f"  {corner:5s} trim: range {entry['range_mv']:.1f} mV, largest step {entry['max_step_mv']:.2f} mV, "
              f"monotonic {entry['monotonic']}, code {entry['code']}, residual {entry['residual_mv']:+.2f} mV")
    for corner, entry in records["noise"].items():
        verdict = "meets" if entry["meets_stretch"] else "MISSES"
        print(f"  {corner:5s} noise 100 Hz-1 MHz: {entry['total']:.1f} uVrms (reference {entry['reference']:.1f}, "
              f"loop {entry['loop']:.1f}, divider share {entry['divider']:.1f}), {verdict} the 150 uVrms stretch")


if __name__ == "__main__":
    main()
