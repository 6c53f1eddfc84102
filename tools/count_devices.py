#!/usr/bin/env python3
"""Counts the transistors of a circuit from its SPICE netlists, kit cells included."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TRANSISTOR = re.compile(r"sky130_fd_pr__(special_)?[np]fet_", re.I)


def subcircuits(paths):
    """{name: [instance lines]} of every .subckt in the files, continuation lines joined."""
    found = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        current = None
        for line in text.split("\n"):
            words = re.split(r"\s\$\s|\s\$$|;", line)[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() in "xm":
                found[current].append(words)
    return found


def count(name, circuits, memo):
    if name in memo:
        return memo[name]
    if name not in circuits:
        raise SystemExit(f"count_devices: no subcircuit {name}")
    total = 0
    for words in circuits[name]:
        model = next((word for word in reversed(words) if "=" not in word), "").lower()
        multiplier = next((int(float(word.split("=")[1])) for word in words if word.lower().startswith("m=")), 1)
        if TRANSISTOR.match(model):
            total += multiplier
        elif model.startswith("sky130_fd_pr__"):
            continue
        else:
            total += multiplier * count(model, circuits, memo)
    memo[name] = total
    return total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("files", nargs="+")
    parser.add_argument("--top", default="tdc_top")
    args = parser.parse_args()
    files, index = [Path(path) for path in args.files], 0
    while index < len(files):
        for match in re.findall(r"(?m)^\.include\s+(\S+)", files[index].read_text()):
            if (files[index].parent / match) not in files:
                files.append(files[index].parent / match)
        index += 1
    circuits = subcircuits([os.path.expandvars(KIT_CELLS), *dict.fromkeys(map(str, files))])
    memo = {}
    total = count(args.top.lower(), circuits, memo)
    for name in sorted(circuits):
        if name in memo and not name.startswith("sky130_"):
            print(f"{name:<16} {memo[name]:>6}")
    print(f"transistors = {total}")


if __name__ == "__main__":
    sys.exit(main())
