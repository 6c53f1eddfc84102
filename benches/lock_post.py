import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.lock import lock_figures  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
FAILED = 1e6


def main():
    # the waveform file's stem and the reset release in ns, as the deck sets them
    stem, release = (sys.argv[1], float(sys.argv[2]) * 1e-9) if len(sys.argv) == 3 else ("lock", 10e-9)
    try:
        time, wave = load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"{stem}.dat", ["s0", "s16", "vctrl", "locked", "vdda"])
        level = np.median(wave["vdda"]) / 2
        launch = crossings(time, wave["s0"], level)
        arrival = crossings(time, wave["s16"], level)
        cycles, phase = lock_figures(launch, arrival, PERIOD, release)
        raised = crossings(time, wave["locked"], level)
    except (KeyError, OSError, ValueError) as error:
        print(f"lock_post: {error}", file=sys.stderr)
        print(f"lock_cycles = {FAILED}")
        print(f"phase_error_ps = {FAILED}")
        return 1
    locked_cycles = (raised[0] - release) / PERIOD if len(raised) else (time[-1] - release) / PERIOD
    print(f"span_ns = {time[-1] * 1e9:.0f}")
    # no lock within the run must fail the row whatever the run's length
    print(f"lock_found = {int(cycles is not None)}")
    print(f"lock_cycles = {FAILED if cycles is None else cycles:.0f}")
    print(f"phase_error_ps = {phase:.2f}")
    print(f"locked_cycles = {locked_cycles:.1f}")
    print(f"vctrl_final = {wave['vctrl'][-1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
