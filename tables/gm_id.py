#!/usr/bin/env python3
"""gm/ID, ID/W and intrinsic gain of the 1.8 V kit devices at the project corners."""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_hot": ("ss", 1.62, 125),
    "ss_cold": ("ss", 1.62, -40),
    "ff_cold": ("ff", 1.98, -40),
}
DEVICES = {
    "nfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "nfet_01v8_lvt": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0],
}
WIDTH = 1.0
DELTA_VDS = 0.05


def instances():
    for device, lengths in DEVICES.items():
        for length in lengths:
            yield device, length, f"{device}_{str(length).replace('.', 'p')}"


def deck(process, vdd, temp, folder):
    junction = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
    lines = [
        "gm_id sweep",
        f'.lib "{LIB}" {process}',
        f".temp {temp}",
        f"vsup sup 0 {vdd}",
        f"vdn dn 0 {vdd / 2}",
        f"vdp dp 0 {vdd / 2}",
        "vg gn 0 0",
        "egp gp sup gn 0 -1",
    ]
    probes = []
    for device, length, tag in instances():
        if device.startswith("n"):
            lines.append(f"v_{tag} dn d_{tag} 0")
            lines.append(f"x_{tag} d_{tag} gn 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} {junction}")
        else:
            lines.append(f"v_{tag} d_{tag} dp 0")
            lines.append(f"x_{tag} d_{tag} gp sup sup sky130_fd_pr__{device} w={WIDTH} l={length} {junction}")
        probes.append(f"i(v_{tag})")
    lines += [
        ".control",
        f"dc vg 0 {vdd} 0.01",
        f"wrdata {folder}/base.txt {' '.join(probes)}",
        f"alter vdn dc = {vdd / 2 + DELTA_VDS}",
        f"alter vdp dc = {vdd / 2 - DELTA_VDS}",
        f"dc vg 0 {vdd} 0.01",
        f"wrdata {folder}/shift.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_corner(corner):
    process, vdd, temp = CORNERS[corner]
    folder = OUT / "runs" / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "gm_id.sp"
    path.write_text(deck(process, vdd, temp, folder))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "shift.txt").exists():
        sys.exit(f"ngspice failed on {path}\n{run.stdout[-1500:]}{run.stderr[-1500:]}")
    base = np.loadtxt(folder / "base.txt")
    shift = np.loadtxt(folder / "shift.txt")
    vgs = base[:, 0]
    rows = ["device,l_um,vgs,id_per_w_a_um,gm_id,gm_gds"]
    for column, (device, length, _) in enumerate(instances()):
        current = np.abs(base[:, 2 * column + 1])
        gm = np.gradient(current, vgs)
        gds = np.abs(np.abs(shift[:, 2 * column + 1]) - current) / DELTA_VDS
        for index in range(10, len(vgs), 5):
            if current[index] > 1e-12:
                rows.append(
                    f"{device},{length},{vgs[index]:.2f},{current[index] / WIDTH:.4e},"
                    f"{gm[index] / current[index]:.2f},{gm[index] / max(gds[index], 1e-15):.1f}"
                )
    target = OUT / f"gm_id_{corner}.csv"
    target.write_text("\n".join(rows) + "\n")
    return target


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        for target in pool.map(run_corner, CORNERS):
            print(f"wrote {target}")


if __name__ == "__main__":
    main()
