import numpy as np

from measure.waveform import crossings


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


def bursts(edges, gap):
    """First edge and number of edges of each burst, a burst ending at a pause longer than gap."""
    edges = np.sort(np.asarray(edges, float))
    if len(edges) == 0:
        raise ValueError("no edges")
    if gap <= 0:
        raise ValueError(f"gap of {gap} s")
    starts = np.concatenate([[0], np.where(np.diff(edges) > gap)[0] + 1])
    counts = np.diff(np.concatenate([starts, [len(edges)]]))
    return edges[starts], counts


def interval_run(time, wave, period, lsb, gap, level):
    """Figures of a whole-circuit interval run from its waveforms.

    wave holds start and stop at the pins, start_int and stop_int at the receiver
    outputs, valid, locked and the result bits code0..3 and count0..7. A burst of edges
    on an input (a pause longer than gap ends it) is one hit, timed by its first edge,
    and the k-th START burst pairs with the k-th STOP burst. Results are read half a
    period after each VALID rises.
    """
    edges = {name: crossings(time, wave[name], level) for name in ("start", "stop", "start_int", "stop_int")}
    starts, start_edges = bursts(edges["start"], gap)
    stops, stop_edges = bursts(edges["stop"], gap)
    valids = crossings(time, wave["valid"], level)
    bits = [wave[f"code{k}"] for k in range(4)] + [wave[f"count{k}"] for k in range(8)]
    results = sample_words(time, bits, valids + period / 2, level)
    found = interval_figures(starts, stops, valids, results, period, lsb)

    # Second edges count only where the receivers passed them to the logic
    ringing = np.concatenate([start_edges, stop_edges]) > 1
    received = np.concatenate([bursts(edges["start_int"], gap)[1], bursts(edges["stop_int"], gap)[1]])
    if len(received) != len(ringing):
        raise ValueError(f"{len(received)} hits at the receiver outputs for {len(ringing)} at the pins")
    found["ringing_inputs"] = int(np.sum(ringing))
    found["second_edges"] = int(np.sum(ringing & (received > 1)))
    expected = np.round((stops - starts) / lsb)
    errors = (results - expected + 2048) % 4096 - 2048
    rung = (start_edges > 1) | (stop_edges > 1)
    found["second_edge_error_lsb"] = float(np.max(np.abs(errors[rung]))) if np.any(rung) else None

    pins = np.concatenate([edges["start"], edges["stop"]])
    found["unlocked_hits"] = int(np.sum(np.interp(pins, time, wave["locked"]) < level))
    locked = crossings(time, wave["locked"], level)
    found["locked_ns"] = float(locked[0] * 1e9) if len(locked) else None
    first = min(starts[0], stops[0])
    found["first_hit_cycles"] = float((first - locked[0]) / period) if len(locked) else None
    found["hit_gap_cycles"] = (np.minimum(starts, stops)[1:] - valids[:-1]) / period
    found["span_ns"] = float(time[-1] * 1e9)
    found["expected"] = expected
    found["results"] = results
    found["rung"] = rung
    return found
