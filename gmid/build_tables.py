# ==============================================================================
# build_tables.py  gm/ID tables from the kit's device models
# ==============================================================================
"""Write gm/ID, ID/W, gm/gds and fT against VGS for the devices this macro sizes with.

One ngspice run a device at tt, 27 C: every length shares the swept gate, each
with its own drain source at |VDS| = 0.9 V (0.6 V for the native), W = 1 um
(the native at W = 4 um). Tables land in build/gmid/DEVICE.csv.
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

DEVICES = {
    "nfet_01v8": {"polarity": 1, "width": 1.0, "lengths": [0.15, 0.5, 1, 2, 4, 8], "vds": 0.9},
    "pfet_01v8": {"polarity": -1, "width": 1.0, "lengths": [0.15, 0.5, 1, 2, 4, 8], "vds": 0.9},
    "pfet_01v8_lvt": {"polarity": -1, "width": 1.0, "lengths": [0.35, 0.5, 1, 2], "vds": 0.9},
    "nfet_03v3_nvt": {"polarity": 1, "width": 4.0, "lengths": [0.5, 0.9], "vds": 0.6},
}
VGS_STEP = 0.01
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def deck(device, spec, corner):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    sign = spec["polarity"]
    lines = [f"* gm/ID table of {device}", f".lib {kit} {corner}", ".temp 27", ".option gmin=1e-15 abstol=1e-15",
             f"vg g 0 dc 0"]
    for index, length in enumerate(spec["lengths"]):
        width = spec["width"]
        lines += [f"vd{index} d{index} 0 dc {sign * spec['vds']}",
                  f"xm{index} d{index} g 0 0 sky130_fd_pr__{device} w={width} l={length} nf=1 "
                  f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"]
    sweep = f"dc vg 0 {sign * 1.8} {sign * VGS_STEP}" if sign > 0 else f"dc vg 0 -1.8 -{VGS_STEP}"
    vectors = []
    for index in range(len(spec["lengths"])):
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        vectors += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[gds]", f"{inner}[cgg]"]
    lines += [".control", "set wr_singlescale", f"save {' '.join(vectors)}", sweep,
              f"wrdata table.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build(device, folder, corner):
    spec = DEVICES[device]
    work = folder / f"run_{device}"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "table.sp").write_text(deck(device, spec, corner))
    done = subprocess.run(["ngspice", "-b", "table.sp"], cwd=work, capture_output=True, text=True, timeout=600)
    (work / "table.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (work / "table.txt").exists():
        raise SystemExit(f"gm/ID run of {device} failed; see {work / 'table.log'}")

    rows = []
    for line in (work / "table.txt").read_text().splitlines():
        words = [float(word) for word in line.split()]
        vgs = abs(words[0])
        for index, length in enumerate(spec["lengths"]):
            drain, gm, gds, cgg = (abs(value) for value in words[1 + 4 * index:5 + 4 * index])
            if drain <= 0:
                continue
            rows.append({"l_um": length, "vgs": round(vgs, 4), "id_a": drain, "id_per_w_a_um": drain / spec["width"],
                         "gm_id": gm / drain, "gm_gds": gm / gds if gds > 0 else float("inf"),
                         "ft_hz": gm / (2 * 3.141592653589793 * cgg) if cgg > 0 else 0.0})
    if len(rows) < len(spec["lengths"]) * 100:
        raise SystemExit(f"gm/ID table of {device} holds only {len(rows)} rows")
    with open(folder / f"{device}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return len(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        print(f"{device}: {build(device, folder, arguments.corner)} rows in {folder / (device + '.csv')}")


if __name__ == "__main__":
    sys.exit(main())
