import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.lock import lock_figures  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
FAILED = 1e6
TAPS = ["s0", "s4", "s8", "s12", "s16"]


def figures(path, release):
    time, wave = load_wrdata(path, TAPS + ["vctrl", "locked", "vdda", "up", "dn", "acq", "vbp"])
    level = np.median(wave["vdda"]) / 2
    found = lock_figures([crossings(time, wave[tap], level) for tap in TAPS], PERIOD, release)
    raised = crossings(time, wave["locked"], level)
    found["locked_cycles"] = (raised[0] - release) / PERIOD if len(raised) else None
    fallen = crossings(time, wave["locked"], level, rising=False)
    found["locked_at_end"] = int(wave["locked"][-1] > level)
    # high from its first rise to the end of the run, with no fall between
    found["locked_held"] = int(len(raised) > 0 and not np.any(fallen > raised[0]) and found["locked_at_end"] == 1)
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
        for name in ("lock_cycles", "phase_error_ps", "peak_error_ps", "locked_cycles"):
            print(f"{name} = {FAILED}")
        print("locked_held = 0")
        return 1
    if found["cycles"] is None:
        print("lock_post: the phase error never settled within 15 ps", file=sys.stderr)
    if found["locked_cycles"] is None:
        print("lock_post: LOCKED never rose", file=sys.stderr)
    # no lock, or a loop that never says it has locked, fails every row
    settled = found["cycles"] is not None and found["locked_cycles"] is not None
    print(f"span_ns = {found['span_ns']:.0f}")
    print(f"lost_pulses = {found['lost']}")
    print(f"lock_cycles = {found['cycles'] if settled else FAILED:.0f}")
    print(f"phase_error_ps = {found['phase_ps'] if settled else FAILED:.2f}")
    print(f"peak_error_ps = {found['peak_ps'] if settled else FAILED:.2f}")
    print(f"locked_cycles = {found['locked_cycles'] if found['locked_cycles'] is not None else FAILED:.1f}")
    print(f"locked_at_end = {found['locked_at_end']}")
    print(f"locked_held = {found['locked_held']}")
    print(f"vctrl_final = {found['vctrl_final']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
