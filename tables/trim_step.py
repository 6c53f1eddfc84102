#!/usr/bin/env python3
"""Delay of the receiver's weak stage against gate-capacitor load, at the four corners."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", "typical", "typical", 1.8, 27),
    "ss_hot": ("ss", "high", "high", 1.62, 125),
    "ss_cold": ("ss", "high", "high", 1.62, -40),
    "ff_cold": ("ff", "low", "low", 1.98, -40),
}

LOADS = range(16)


def header(corner):
    process, res, cap, vdd, temp = CORNERS[corner]
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    level = {"typical": "nom", "high": "high", "low": "low"}
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{level[res]}.spice",
        f"continuous/parameters_cap_{level[cap]}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    params = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
              ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    return "\n".join(params + [f".include {kit / name}" for name in files]
                     + [f".param vdd={vdd}", f".temp {temp}"])


def mos(name, kind, d, g, s, b, w, l):
    diffusion = 0.29
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w} l={l} "
            f"ad={w * diffusion:.4f} as={w * diffusion:.4f} "
            f"pd={2 * (w + diffusion):.4f} ps={2 * (w + diffusion):.4f}")


def stage(args, loads):
    lines = [f".subckt stage{loads} in out trim vdda vss"]
    lines.append(mos("xp1", "pfet_01v8", "t", "in", "vdda", "vdda", args.wp1, 0.15))
    lines.append(mos("xn1", "nfet_01v8", "t", "in", "r", "vss", args.wn1, 0.15))
    lines.append(f"xr1 r vss vss sky130_fd_pr__res_high_po_0p35 l={args.rlen}")
    lines.append(mos("xps", "pfet_01v8", "y", "trim", "vdda", "vdda", 0.42, 0.15))
    lines.append(mos("xns", "nfet_01v8", "y", "trim", "vss", "vss", 0.42, 0.15))
    for k in range(max(LOADS)):
        plate = "y" if k < loads else "vdda"
        lines.append(mos(f"xc{k}", args.cap_device, plate, "t", plate, "vss", args.wc, args.lc))
    lines.append(mos("xp4", "pfet_01v8", "out", "t", "vdda", "vdda", args.wp4, args.lp4))
    lines.append(mos("xn4", "nfet_01v8", "out", "t", "vss", "vss", args.wn4, 0.15))
    lines.append(".ends")
    return lines


def build(corner, args):
    lines = [f"* weak stage delay against load at {corner}", header(corner)]
    for n in LOADS:
        lines += stage(args, n)
    lines.append(".subckt load a vdda vss")
    lines.append(mos("xpl", "pfet_01v8", "b", "a", "vdda", "vdda", 1.0, 0.15))
    lines.append(mos("xnl", "nfet_01v8", "b", "a", "vss", "vss", 0.5, 0.15))
    lines.append(".ends")

    # STIMULUS
    lines.append("vsup vdda 0 {vdd}")
    lines.append("vin src 0 pulse(0 1.8 1n 100p 100p 3n 8n)")
    lines.append("rin src in 50")
    lines.append("von on 0 {vdd}")
    for n in LOADS:
        lines.append(f"xs{n} in o{n} on vdda 0 stage{n}")
        lines.append(f"xl{n} o{n} vdda 0 load")

    lines.append(".tran 20p 5n")
    for n in LOADS:
        lines.append(f".meas tran d{n} trig v(in) val=0.9 rise=1 targ v(o{n}) val={{vdd/2}} rise=1")
    lines.append(".control\nset num_threads=1\nrun\n.endc\n.end")
    return "\n".join(lines) + "\n"


def run(corner, args, folder):
    path = folder / f"trim_step_{corner}.sp"
    path.write_text(build(corner, args))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=folder, check=False)
    delays = {}
    for match in re.finditer(r"^d(\d+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        delays[int(match.group(1))] = float(match.group(2)) * 1e12
    if sorted(delays) != list(LOADS):
        sys.exit(f"{corner}: measures missing\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return delays


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--rlen", type=float, default=38.0)
    parser.add_argument("--wp1", type=float, default=1.0)
    parser.add_argument("--wn1", type=float, default=1.0)
    parser.add_argument("--wc", type=float, default=0.42)
    parser.add_argument("--lc", type=float, default=0.5)
    parser.add_argument("--cap-device", default="nfet_01v8")
    parser.add_argument("--wp4", type=float, default=0.42)
    parser.add_argument("--lp4", type=float, default=0.15)
    parser.add_argument("--wn4", type=float, default=1.0)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in args.corners:
        delays = run(corner, args, folder)
        steps = [delays[n + 1] - delays[n] for n in range(15)]
        rows.append(f"{corner:8s} base {delays[0]:7.1f} ps  unit mean {(delays[15] - delays[0]) / 15:6.1f}"
                    f"  min {min(steps):6.1f}  max {max(steps):6.1f} ps")
    text = "\n".join(rows) + "\n"
    (folder / "trim_step.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
