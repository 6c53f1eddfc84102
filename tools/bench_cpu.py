#!/usr/bin/env python3
"""Prints the ngspice time of every bench run that a sign-off run left in its folder.

ngspice reports the CPU time of its analyses ("Total analysis time") and its wall
time ("Total elapsed time", loading and the operating point included) in each log.
"""

import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.]+)")


def bench_times(folder):
    """{bench: (runs, analysis seconds, elapsed seconds)} from the logs under folder/spec."""
    found = {}
    for log in sorted(Path(folder, "spec").glob("*/**/*.log")):
        text = log.read_text(errors="replace")
        analysis = [float(value) for value in ANALYSIS.findall(text)]
        elapsed = [float(value) for value in ELAPSED.findall(text)]
        if not elapsed:
            continue
        bench = log.relative_to(Path(folder, "spec")).parts[0]
        runs, cpu, wall = found.get(bench, (0, 0.0, 0.0))
        found[bench] = (runs + 1, cpu + sum(analysis), wall + sum(elapsed))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/signoff/tuned_taps")
    args = parser.parse_args()
    found = bench_times(args.folder)
    if not found:
        print(f"bench_cpu: no ngspice log under {args.folder}/spec", file=sys.stderr)
        return 1
    print("| Bench | ngspice runs | analysis CPU (min) | ngspice elapsed (min) |")
    print("|---|---|---|---|")
    for bench, (runs, cpu, wall) in sorted(found.items()):
        print(f"| {bench} | {runs} | {cpu / 60:.1f} | {wall / 60:.1f} |")
    total = [sum(values) for values in zip(*found.values())]
    print(f"| all | {total[0]:.0f} | {total[1] / 60:.1f} | {total[2] / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
