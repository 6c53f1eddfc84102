import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.conversion import interval_figures, sample_words  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
LSB = 250e-12
FAILED = 999.0
OUTPUTS = [f"count{k}" for k in range(8)]
CODES = [f"code{k}" for k in range(4)]


def figures(path):
    names = ["start", "stop", "valid", "locked", "vdda"] + OUTPUTS + CODES
    time, wave = load_wrdata(path, names)
    level = np.median(wave["vdda"]) / 2
    starts = crossings(time, wave["start"], level)
    stops = crossings(time, wave["stop"], level)
    valids = crossings(time, wave["valid"], level)
    words = sample_words(time, [wave[name] for name in CODES + OUTPUTS], valids + PERIOD / 2, level)
    found = interval_figures(starts, stops, valids, words, PERIOD, LSB)
    hits = np.concatenate([starts, stops])
    found["unlocked_hits"] = int(np.sum(np.interp(hits, time, wave["locked"]) < level))
    found["span_ns"] = time[-1] * 1e9
    return found, words, np.round((stops - starts) / LSB)


def main():
    try:
        found, words, expected = figures(Path(os.environ["SIGNOFF_DIR"]) / "intervals.dat")
    except (KeyError, OSError, ValueError) as error:
        print(f"intervals_post: {error}", file=sys.stderr)
        for name in ("error_lsb", "slips", "latency_cycles"):
            print(f"{name} = {FAILED}")
        return 1
    for index, (word, size) in enumerate(zip(words, expected)):
        print(f"pair {index}: {size:.0f} LSB read {word}")
    if found["unlocked_hits"]:
        # a hit taken while the DLL was not locked says nothing of the converter
        print(f"intervals_post: LOCKED low at {found['unlocked_hits']} hits", file=sys.stderr)
        found["error_lsb"] = FAILED
    print(f"span_ns = {found['span_ns']:.1f}")
    print(f"unlocked_hits = {found['unlocked_hits']}")
    print(f"error_lsb = {found['error_lsb']:.0f}")
    print(f"slips = {found['slips']}")
    print(f"latency_cycles = {found['latency_cycles']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
