import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.linearity import launch_table, tap_linearity, worst_bin, worst_magnitude, wrap_times  # noqa: E402
from measure.waveform import read_wrdata, rising_crossings  # noqa: E402

TAPS = 17
DETECTOR_TAPS = (0, 16)  # the phase detector compares these sampler-side taps
FAILED = 99.0


def figures(path):
    data = read_wrdata(path)
    level = np.median(data["v(vdda)"]) / 2
    crossings = [rising_crossings(data["time"], data[f"v(s{k})"], level) for k in range(TAPS)]
    first, last = DETECTOR_TAPS
    dnl_rows = []
    worst_inl = 0.0
    for times in launch_table(crossings):
        period = times[last] - times[first]
        dnl, inl = tap_linearity(wrap_times(times[:TAPS - 1], period))
        dnl_rows.append(dnl)
        worst_inl = max(worst_inl, worst_magnitude(inl))
    bin_index, bin_dnl = worst_bin(dnl_rows)
    line_ns = (crossings[last][0] - crossings[first][0]) * 1e9
    return abs(bin_dnl), worst_inl, line_ns, bin_index, bin_dnl


def main():
    try:
        dnl, inl, line_ns, bin_index, bin_dnl = figures(Path(os.environ["SIGNOFF_DIR"]) / "taps.dat")
    except (KeyError, OSError, ValueError) as error:
        # a run that can't be measured must fail its rows, never pass them
        print(f"taps_post: {error}", file=sys.stderr)
        print(f"dnl_lsb = {FAILED}")
        print(f"inl_lsb = {FAILED}")
        return 1
    print(f"line_ns = {line_ns:.4f}")
    print(f"worst_bin = {bin_index}")
    print(f"worst_bin_dnl = {bin_dnl:.4f}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed.isdigit():
        print(f"sample = {seed}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
