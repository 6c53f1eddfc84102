#!/usr/bin/env python3
"""Rewrites the kit-cell list at the end of the extracted-view configuration.

Every sky130_fd_sc_hd cell that the wired logic netlist, the top level or the power deck
instantiates gets a [[cell]] entry that has signoff extract it from the kit's layout.
Run after synthesis changes: python3 tools/kit_cells.py (tests/test_kit_cells.py fails
until the list matches).
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
CONFIG = ROOT / "signoff" / "tuned_taps_extracted.toml"
SOURCES = ["build/tdc_logic_wired.spice", "spice/tdc_top.spice", "benches/power_extracted.sp",
           "benches/power_run.inc"]
MARKER = "# KIT CELLS\n"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


def cells():
    found = set()
    for name in SOURCES:
        path = ROOT / name
        if not path.exists():
            raise SystemExit(f"kit_cells: {name} is missing; run make logic first")
        found |= set(KIT_CELL.findall(path.read_text()))
    return sorted(found)


def main():
    text = CONFIG.read_text()
    if MARKER not in text:
        raise SystemExit(f"kit_cells: no '{MARKER.strip()}' section in {CONFIG}")
    head, section = text.split(MARKER, 1)
    comment = [line for line in section.split("\n") if line.startswith("#")]
    entries = [f'[[cell]]\nname = "{cell}"\nschematic = ""\nparasitics = "c"\n' for cell in cells()]
    CONFIG.write_text(head + MARKER + "\n".join(comment) + "\n" + "\n".join(entries))


if __name__ == "__main__":
    sys.exit(main())
