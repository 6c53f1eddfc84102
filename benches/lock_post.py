import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.lock import first_rise, lock_figures  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
FAILED = 1e6
TAPS = ["s0", "s4", "s8", "s12", "s16"]
JUDGED = ["lock_cycles", "phase_error_ps", "peak_error_ps"]


def figures(path, release):
    time, wave = load_wrdata(path, TAPS + ["vctrl", "locked", "vdda"])
    level = np.median(wave["vdda"]) / 2
    found = lock_figures([crossings(time, wave[tap], level) for tap in TAPS], PERIOD, release)
    found["locked_at"] = first_rise(crossings(time, wave["locked"], level), release)
    found["locked_at_end"] = int(wave["locked"][-1] > level)
    found["span_ns"] = time[-1] * 1e9
    found["vctrl_final"] = wave["vctrl"][-1]
    return found


def main():
    # the waveform file's stem and the reset release in ns, as the deck sets them
    if len(sys.argv) != 3:
        print("usage: lock_post.py STEM RELEASE_NS", file=sys.stderr)
        return 2
    stem, release = sys.argv[1], float(sys.argv[2]) * 1e-9
    try:
        found = figures(Path(os.environ["SIGNOFF_DIR"]) / f"{stem}.dat", release)
    except (KeyError, OSError, ValueError) as error:
        print(f"lock_post: {error}", file=sys.stderr)
        for name in JUDGED:
            print(f"{name} = {FAILED}")
        return 1

    # NO LOCK
    # A settled error without LOCKED fails as well, so no row passes a loop that never
    # said it had locked.
    if found["cycles"] is None:
        print("lock_post: the 8-cycle mean of the phase error never stayed within 15 ps", file=sys.stderr)
    if found["locked_at"] is None:
        print("lock_post: LOCKED did not rise after the release", file=sys.stderr)
    settled = found["cycles"] is not None and found["locked_at"] is not None
    locked_cycles = FAILED if found["locked_at"] is None else (found["locked_at"] - release) / PERIOD

    print(f"span_ns = {found['span_ns']:.0f}")
    print(f"lost_pulses = {found['lost']}")
    print(f"lock_cycles = {found['cycles'] if settled else FAILED:.0f}")
    print(f"phase_error_ps = {found['phase_ps'] if settled else FAILED:.2f}")
    print(f"peak_error_ps = {found['peak_ps'] if settled else FAILED:.2f}")
    print(f"locked_cycles = {locked_cycles:.1f}")
    print(f"locked_at_end = {found['locked_at_end']}")
    print(f"vctrl_final = {found['vctrl_final']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
