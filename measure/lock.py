import numpy as np


def line_delays(launch, arrival, period, fast_from=None):
    """Delay of each tap 16 edge from the tap 0 edge that launched it, and the count of
    launched edges that never arrived.

    Without fast_from the line holds no edge at the start of the run. With it, the line
    is shorter than a period at that time (a reset pull-up has made it fully on), so
    the first edge at tap 16 after fast_from belongs to the last tap 0 edge before it,
    and earlier edges are left out. Edges can't overtake one another, so from there the
    k-th arrival belongs to the k-th launch until the line loses a pulse. A lost pulse pairs every later arrival with a launch one period too early,
    which shows as the delay growing by about a period from one edge to the next. A
    line that slows down moves far less than half a period in a cycle, so such a jump
    is taken as lost pulses and the pairing is moved on by their number.
    """
    launch, arrival = np.asarray(launch, float), np.asarray(arrival, float)
    if len(launch) < 2 or len(arrival) < 2:
        raise ValueError(f"too few edges to measure the line ({len(launch)} launched, {len(arrival)} arrived)")
    first = 0
    if fast_from is not None:
        arrival = arrival[arrival > fast_from]
        if len(arrival) < 2:
            raise ValueError("too few tap 16 edges after the line was made fully on")
        first = int(np.searchsorted(launch, arrival[0])) - 1
        if first < 0:
            raise ValueError("the first tap 16 edge comes before any tap 0 edge")
    times, delays, lost = [], [], 0
    for number, edge in enumerate(arrival):
        index = first + number + lost
        if index >= len(launch):
            raise ValueError(f"tap 16 edge at {edge:.4g} s has no tap 0 edge left to launch it")
        delay = edge - launch[index]
        if delays and delay - delays[-1] > period / 2:
            skipped = int(round((delay - delays[-1]) / period))
            lost += skipped
            index += skipped
            if index >= len(launch):
                raise ValueError(f"tap 16 edge at {edge:.4g} s has no tap 0 edge left to launch it")
            delay = edge - launch[index]
        if delay <= 0:
            raise ValueError("a tap 16 edge comes before the tap 0 edge that launched it")
        times.append(launch[index])
        delays.append(delay)
    return np.array(times), np.array(delays), int(lost)


def settled_from(errors, limit, window=8, hold=16):
    """First index after which the running mean of errors stays within limit.

    The mean over the window ending at each index must stay within limit up to the
    end, and at least hold means must follow, else None.
    """
    errors = np.asarray(errors, float)
    if len(errors) < window + hold:
        return None
    means = np.convolve(errors, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(means) > limit)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(means) - first < hold:
        return None
    return first + window - 1


def lock_figures(launch, arrival, period, release, limit=15e-12, fast_at_release=False):
    """Figures of a lock run as a dict.

    cycles: reference cycles from reset release to lock, None without lock.
    phase_ps: magnitude of the mean line delay less one period after lock, None
    without lock. peak_ps: largest magnitude of a single edge's error after lock,
    None without lock. lost: launched edges that never reached tap 16. With
    fast_at_release the line is shorter than a period at the release.
    """
    times, delays, lost = line_delays(launch, arrival, period, release if fast_at_release else None)
    errors = delays - period
    start = settled_from(errors, limit)
    if start is None:
        return {"cycles": None, "phase_ps": None, "peak_ps": None, "lost": lost}
    after = errors[start:]
    return {
        "cycles": max(0.0, np.ceil((times[start] - release) / period)),
        "phase_ps": abs(np.mean(after)) * 1e12,
        "peak_ps": np.max(np.abs(after)) * 1e12,
        "lost": lost,
    }
