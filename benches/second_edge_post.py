import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.conversion import bursts, interval_figures, sample_words  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

PERIOD = 4e-9
LSB = 250e-12
GAP = 20e-9  # longer than any busy time, shorter than the pause between pairs
FAILED = 999.0
OUTPUTS = [f"count{k}" for k in range(8)]
CODES = [f"code{k}" for k in range(4)]


def figures(path):
    names = ["start", "stop", "start_int", "stop_int", "valid", "locked", "vdda"] + OUTPUTS + CODES
    time, wave = load_wrdata(path, names)
    level = np.median(wave["vdda"]) / 2
    edges = {name: crossings(time, wave[name], level) for name in ("start", "stop", "start_int", "stop_int")}
    starts, start_edges = bursts(edges["start"], GAP)
    stops, stop_edges = bursts(edges["stop"], GAP)
    _, start_received = bursts(edges["start_int"], GAP)
    _, stop_received = bursts(edges["stop_int"], GAP)
    valids = crossings(time, wave["valid"], level)
    words = sample_words(time, [wave[name] for name in CODES + OUTPUTS], valids + PERIOD / 2, level)
    found = interval_figures(starts, stops, valids, words, PERIOD, LSB)

    # Ringing edges that the receivers passed to the logic. An edge they swallowed
    # tests nothing.
    ringing = np.concatenate([start_edges, stop_edges]) > 1
    received = np.concatenate([start_received, stop_received])
    if len(received) != len(ringing):
        raise ValueError(f"{len(received)} bursts at the receiver outputs for {len(ringing)} at the pins")
    found["second_edges"] = int(np.sum(ringing & (received > 1)))
    found["ringing_inputs"] = int(np.sum(ringing))
    hits = np.concatenate([edges["start"], edges["stop"]])
    found["unlocked_hits"] = int(np.sum(np.interp(hits, time, wave["locked"]) < level))
    found["span_ns"] = time[-1] * 1e9
    return found, words, np.round((stops - starts) / LSB), start_edges, stop_edges


def main():
    try:
        found, words, expected, start_edges, stop_edges = figures(Path(os.environ["SIGNOFF_DIR"]) / "second_edge.dat")
    except (KeyError, OSError, ValueError) as error:
        print(f"second_edge_post: {error}", file=sys.stderr)
        for name in ("error_lsb", "slips", "latency_cycles"):
            print(f"{name} = {FAILED}")
        return 1
    for index, (word, size) in enumerate(zip(words, expected)):
        print(f"pair {index}: {size:.0f} LSB from the first edges ({start_edges[index]} START, "
              f"{stop_edges[index]} STOP) read {word}")
    if found["unlocked_hits"]:
        print(f"second_edge_post: LOCKED low at {found['unlocked_hits']} hits", file=sys.stderr)
        found["error_lsb"] = FAILED
    if found["second_edges"] != found["ringing_inputs"]:
        print(f"second_edge_post: only {found['second_edges']} of {found['ringing_inputs']} second edges "
              "reached the logic", file=sys.stderr)
        found["error_lsb"] = FAILED
    print(f"span_ns = {found['span_ns']:.1f}")
    print(f"unlocked_hits = {found['unlocked_hits']}")
    print(f"second_edges = {found['second_edges']}")
    print(f"error_lsb = {found['error_lsb']:.0f}")
    print(f"slips = {found['slips']}")
    print(f"latency_cycles = {found['latency_cycles']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
