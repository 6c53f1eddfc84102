import numpy as np


def sample_words(time, bits, instants, level=0.9):
    """Integer value of the output bits (least significant first) at each instant."""
    words = []
    for instant in instants:
        index = np.searchsorted(time, instant)
        if index <= 0 or index >= len(time):
            raise ValueError(f"no output sample at {instant * 1e9:.3f} ns")
        words.append(sum(int(bit[index] > level) << weight for weight, bit in enumerate(bits)))
    return np.array(words)


def interval_figures(starts, stops, valids, results, period, lsb):
    """Worst code error (LSB), cycle slips and worst latency (cycles) of a run of pairs.

    starts and stops are the hit times at the pins, the k-th START paired with the
    k-th STOP; valids are the rising edges of VALID and results the 12-bit words read
    while it is high. Results are read modulo 4096 as signed, so a small negative
    error is not taken for a large one.
    """
    starts, stops, valids, results = (np.asarray(values, float) for values in (starts, stops, valids, results))
    if len(starts) == 0 or len(starts) != len(stops):
        raise ValueError(f"{len(starts)} START and {len(stops)} STOP edges do not pair up")
    if len(valids) != len(starts) or len(results) != len(starts):
        raise ValueError(f"{len(valids)} results for {len(starts)} pairs")
    expected = (stops - starts) / lsb
    if np.any(np.abs(expected - np.round(expected)) > 0.02):
        raise ValueError("the bench's intervals are not whole numbers of LSB")
    later = np.maximum(starts, stops)
    if np.any(valids <= later):
        raise ValueError("a result came before its later hit")
    errors = (results - np.round(expected) + 2048) % 4096 - 2048
    latency = (valids - later) / period
    return {
        "error_lsb": float(np.max(np.abs(errors))),
        "slips": int(np.sum(np.abs(errors) >= 16)),
        "latency_cycles": float(np.max(latency)),
    }
