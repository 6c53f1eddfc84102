import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.linearity import launch_table, tap_linearity, worst_magnitude  # noqa: E402
from measure.waveform import read_wrdata, rising_crossings  # noqa: E402

TAPS = 17
FAILED = 99.0


def figures(path):
    data = read_wrdata(path)
    level = np.median(data["v(vdda)"]) / 2
    crossings = [rising_crossings(data["time"], data[f"v(s{k})"], level) for k in range(TAPS)]
    worst_dnl = worst_inl = 0.0
    for times in launch_table(crossings):
        dnl, inl = tap_linearity(times)
        worst_dnl = max(worst_dnl, worst_magnitude(dnl))
        worst_inl = max(worst_inl, worst_magnitude(inl))
    line_ns = (crossings[-1][0] - crossings[0][0]) * 1e9
    return worst_dnl, worst_inl, line_ns


def main():
    try:
        dnl, inl, line_ns = figures(Path(os.environ["SIGNOFF_DIR"]) / "taps.dat")
    except (KeyError, OSError, ValueError) as error:
        # a run that can't be measured must fail its rows, never pass them
        print(f"taps_post: {error}", file=sys.stderr)
        print(f"dnl_lsb = {FAILED}")
        print(f"inl_lsb = {FAILED}")
        return 1
    print(f"line_ns = {line_ns:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
