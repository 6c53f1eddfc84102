import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.conversion import interval_run  # noqa: E402
from measure.waveform import load_wrdata  # noqa: E402

PERIOD = 4e-9
LSB = 250e-12
GAP = 10e-9  # longer than any ringing, shorter than the time between pairs
FAILED = 999.0
NAMES = (["start", "stop", "start_int", "stop_int", "valid", "locked", "vdda"]
         + [f"count{k}" for k in range(8)] + [f"code{k}" for k in range(4)])
FIGURES = ("error_lsb", "slips", "latency_cycles", "second_edge_error_lsb")


def figures(path):
    time, wave = load_wrdata(path, NAMES)
    return interval_run(time, wave, PERIOD, LSB, GAP, np.median(wave["vdda"]) / 2)


def main():
    try:
        found = figures(Path(os.environ["SIGNOFF_DIR"]) / "intervals.dat")
    except (KeyError, OSError, ValueError) as error:
        print(f"intervals_post: {error}", file=sys.stderr)
        for name in FIGURES:
            print(f"{name} = {FAILED}")
        return 1

    for index, (size, result, rung) in enumerate(zip(found["expected"], found["results"], found["rung"])):
        print(f"pair {index}: {size:.0f} LSB read {result}{' (second edges)' if rung else ''}")
    print(f"span_ns = {found['span_ns']:.1f}")
    if found["locked_ns"] is not None:
        print(f"locked_ns = {found['locked_ns']:.1f}")
        print(f"first_hit_cycles = {found['first_hit_cycles']:.2f}")
    if len(found["hit_gap_cycles"]):
        print(f"hit_gap_min_cycles = {np.min(found['hit_gap_cycles']):.2f}")
        print(f"hit_gap_max_cycles = {np.max(found['hit_gap_cycles']):.2f}")
    print(f"unlocked_hits = {found['unlocked_hits']}")
    print(f"second_edges = {found['second_edges']}")
    print(f"ringing_inputs = {found['ringing_inputs']}")

    # A hit taken while the DLL is unlocked says nothing of the converter
    if found["unlocked_hits"]:
        print(f"intervals_post: LOCKED low at {found['unlocked_hits']} hits", file=sys.stderr)
        for name in FIGURES:
            found[name] = FAILED
    if found["second_edges"] != found["ringing_inputs"]:
        print(f"intervals_post: only {found['second_edges']} of {found['ringing_inputs']} second edges "
              "reached the logic", file=sys.stderr)
        found["second_edge_error_lsb"] = FAILED

    print(f"error_lsb = {found['error_lsb']:.0f}")
    print(f"slips = {found['slips']:.0f}")
    print(f"latency_cycles = {found['latency_cycles']:.2f}")
    if found["second_edge_error_lsb"] is not None:
        print(f"second_edge_error_lsb = {found['second_edge_error_lsb']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
