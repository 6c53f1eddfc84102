import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.lock import line_delays  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

FAILED = 99.0
EVENTS = 4

# launch windows (ns): before, after the up events, after the down events
WINDOWS = {"before": (16, 32), "after_up": (56, 72), "after_down": (92, 108)}


def mean_delay(times, delays, window):
    chosen = (times >= window[0] * 1e-9) & (times < window[1] * 1e-9)
    if np.sum(chosen) < 3:
        raise ValueError(f"fewer than 3 launches between {window[0]} and {window[1]} ns")
    return np.mean(delays[chosen])


def main():
    try:
        names = ["s0", "s16", "r0", "r16", "vctrl", "vdda"]
        time, wave = load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "pump_step.dat", names)
        level = np.median(wave["vdda"]) / 2
        times, delays = line_delays(crossings(time, wave["s0"], level), crossings(time, wave["s16"], level))
        twin_times, twin = line_delays(crossings(time, wave["r0"], level), crossings(time, wave["r16"], level))
        count = min(len(delays), len(twin))
        if np.max(np.abs(times[:count] - twin_times[:count])) > 1e-12:
            raise ValueError("the two lines are not launched together")
        difference = delays[:count] - twin[:count]
        found = {name: mean_delay(times[:count], difference, window) for name, window in WINDOWS.items()}
    except (KeyError, OSError, ValueError) as error:
        print(f"pump_step_post: {error}", file=sys.stderr)
        print(f"step_ps = {FAILED}")
        return 1
    up = (found["before"] - found["after_up"]) / EVENTS * 1e12
    down = (found["after_down"] - found["after_up"]) / EVENTS * 1e12
    print(f"span_ns = {time[-1] * 1e9:.0f}")
    print(f"step_up_ps = {up:.3f}")
    print(f"step_down_ps = {down:.3f}")
    # an event that moves the line the wrong way must fail as well
    print(f"step_ps = {max(abs(up), abs(down)) if min(up, down) > 0 else FAILED:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
