#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech" / "combined"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

PERIOD_NS = 4.0
TRACK_NS = 0.25
LOOP_CAP = 8e-12

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "typical"),
    "ss_hot": ("ss", 1.62, 125, "high", "high"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_cold": ("ff", 1.98, -40, "low", "low"),
}

COARSE = [0.2, 0.4, 0.5, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0, 1.2, 1.5]


def header(corner):
    process, vdd, temp, rescap, rescap_file = CORNERS[corner]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
             ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{rescap}", f"parameters_cap_{rescap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {MODELS}/continuous/{name}.spice")
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/res_{rescap_file}__cap_{rescap_file}.spice",
              f".include {MODELS}/rescap/res_{rescap_file}__cap_{rescap_file}__lin.spice",
              f".include {CELLS}",
              f".include {ROOT}/spice/delay_line.spice",
              f".include {ROOT}/spice/replica_bias.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return lines


def run(deck, name):
    path = OUT / name
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=OUT)
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {key.lower(): float(value) for key, value in values.items()}


# LINE DELAY AGAINST VCTRL
def line_deck(corner, levels):
    taps = " ".join(f"s{k}" for k in range(17)) + " " + " ".join(f"d{k}" for k in range(17))
    deck = ["starved line delay table"] + header(corner)
    deck += ["Vdda vdda 0 {vdd}", "Vclk clk_src 0 pulse(0 {vdd} 0.5n 100p 100p 40n 80n)", "Rclk clk_src clk_pad 50",
             "Xdriver clk_pad 0 0 vdda vdda clk_in sky130_fd_sc_hd__buf_8",
             "Vc vc 0 {vdd}", "Xbias vc vb it vdda 0 replica_bias", "Vit it 0 0.6",
             f"Xline clk_in vc vb {taps} vdda 0 delay_line"]
    # Two sampler D pins (1.68 fF each in the kit's typical Liberty) plus 5 fF of wire stand in
    # for the flip-flops here, which keeps a sweep to minutes. The benches load the taps with the cells.
    for k in range(17):
        deck.append(f"Cs{k} s{k} 0 8.4f")
        deck.append(f"Cd{k} d{k} 0 10f")
    deck += [".save v(vdda) v(s0) v(s4) v(s12) v(s16) i(Vit)", ".options klu", ".control", "set num_threads=1"]
    for level in levels:
        span = 24 if level < 0.8 else 12
        deck += [f"alter vc dc = {level:.4f}", f"tran 20p {span}n",
                 "let half = v(vdda)[0] / 2", 'set level = "$&half"',
                 "let r0 = -1", "let r4 = -1", "let r12 = -1", "let r16 = -1",
                 "meas tran r0 when v(s0)=$level rise=1", "meas tran r4 when v(s4)=$level rise=1",
                 "meas tran r12 when v(s12)=$level rise=1", "meas tran r16 when v(s16)=$level rise=1",
                 "let itrk = i(Vit)[0]",
                 f'echo "row {level:.4f} $&r0 $&r4 $&r12 $&r16 $&itrk"', "destroy all"]
    deck += [".endc", ".end"]
    return deck


def line_table(corner, levels, tag):
    path = OUT / f"line_{corner}_{tag}.sp"
    path.write_text("\n".join(line_deck(corner, levels)) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=OUT)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    rows = []
    for match in re.finditer(r"^row (.*)$", result.stdout, re.M):
        vctrl, r0, r4, r12, r16, itrk = (float(x) for x in match.group(1).split())
        times = np.array([r0, r4, r12, r16])
        if np.any(times < 0):
            times[:] = np.nan
        rows.append((vctrl, (times[2] - times[1]) / 8 * 1e12, (times[3] - times[0]) * 1e9, itrk))
    if len(rows) != len(levels):
        raise RuntimeError(f"{path}: {len(rows)} of {len(levels)} levels ran")
    return rows


# REPLICA CURRENT AND GM/ID
def bias_deck(corner):
    deck = ["replica bias table"] + header(corner)
    deck += ["Vdda vdda 0 {vdd}", "Vc vc 0 0", "Xbias vc vb it vdda 0 replica_bias", "Vit it 0 0.6",
             ".options klu", ".dc Vc 0.2 {vdd} 0.01", ".control", "set num_threads=1", "run",
             "let leg = -i(Vdda) - i(Vit)", f"wrdata {OUT}/bias_{corner}.dat leg i(Vit) v(vb)", ".endc", ".end"]
    return deck


def bias_table(corner):
    run(bias_deck(corner), f"bias_{corner}.sp")
    data = np.loadtxt(OUT / f"bias_{corner}.dat", ndmin=2)
    if data.shape[1] != 6:
        raise RuntimeError(f"bias_{corner}.dat: {data.shape[1]} columns, expected 6")
    vctrl, leg, itrk, vbp = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    gm_id = np.gradient(np.log(np.abs(leg)), vctrl)
    return vctrl, leg, itrk, vbp, gm_id


def lock_point(rows):
    rows = sorted(r for r in rows if np.isfinite(r[2]))
    vctrl = np.array([r[0] for r in rows])
    line = np.array([r[2] for r in rows])
    above = np.nonzero(line < PERIOD_NS)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    i = above[0]
    return vctrl[i - 1] + (line[i - 1] - PERIOD_NS) * (vctrl[i] - vctrl[i - 1]) / (line[i - 1] - line[i])


def corner_report(corner):
    report = corner_lines(corner)
    (OUT / f"starved_delay_{corner}.txt").write_text(report + "\n")
    return report


def corner_lines(corner):
    coarse = line_table(corner, COARSE + [CORNERS[corner][1]], "coarse")
    guess = lock_point(coarse)
    lines = [f"# {corner}", "vctrl_v cell_ps line_ns itrk_ua"]
    lines += [f"{v:.3f} {c:.1f} {d:.3f} {i * 1e6:.3f}" for v, c, d, i in coarse]
    if guess is None:
        lines.append("lock level not bracketed")
        return "\n".join(lines)
    fine = line_table(corner, [guess - 0.01, guess, guess + 0.01], "fine")
    lock = lock_point(fine) or guess
    slope = (fine[0][2] - fine[2][2]) / 0.02
    itrk = fine[1][3]
    step_ps = slope * 1e-9 * itrk * TRACK_NS * 1e-9 / LOOP_CAP * 1e12
    vctrl, leg, _, vbp, gm_id = bias_table(corner)
    at = np.argmin(np.abs(vctrl - lock))
    fully_on = coarse[-1][2]
    starved = coarse[0][2]
    lines += [f"lock_vctrl_v = {lock:.4f}", f"slope_ns_per_v = {slope:.2f}",
              f"fully_on_ns = {fully_on:.3f}", f"starved_ns = {starved:.3f}",
              f"leg_ua_at_lock = {leg[at] * 1e6:.2f}", f"gm_id_at_lock = {gm_id[at]:.2f}",
              f"vbp_at_lock_v = {vbp[at]:.3f}", f"itrk_ua_at_lock = {itrk * 1e6:.3f}",
              f"track_step_ps = {step_ps:.3f}"]
    return "\n".join(lines)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = sys.argv[1:] or list(CORNERS)
    with ThreadPoolExecutor(max_workers=int(os.environ.get("TABLE_JOBS", "2"))) as pool:
        reports = list(pool.map(corner_report, corners))
    for report in reports:
        print(report)


if __name__ == "__main__":
    main()
