import numpy as np


def line_delays(launch, arrival):
    """Delay of each tap 16 edge from the tap 0 edge that launched it, and the count of
    launched edges that never arrived.

    The line holds no edge at the start of a run, so the first edge at tap 16 belongs to
    the first edge at tap 0. The delay moves little from one edge to the next, so each
    later arrival is paired with the launch that keeps its delay nearest the one before.
    A launch skipped in that pairing is a pulse the line lost.
    """
    launch, arrival = np.asarray(launch, float), np.asarray(arrival, float)
    if len(launch) < 2 or len(arrival) < 2:
        raise ValueError(f"too few edges to measure the line ({len(launch)} launched, {len(arrival)} arrived)")
    times, delays, lost = [], [], 0
    index = 0
    for number, edge in enumerate(arrival):
        if number > 0:
            later = np.arange(index + 1, len(launch))
            later = later[launch[later] < edge]
            if len(later) == 0:
                raise ValueError(f"tap 16 edge at {edge:.4g} s has no tap 0 edge left to launch it")
            nearest = later[np.argmin(np.abs(edge - launch[later] - delays[-1]))]
            lost += nearest - index - 1
            index = nearest
        if edge <= launch[index]:
            raise ValueError("a tap 16 edge comes before the tap 0 edge that launched it")
        times.append(launch[index])
        delays.append(edge - launch[index])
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


def lock_figures(launch, arrival, period, release, limit=15e-12):
    """Figures of a lock run as a dict.

    cycles: reference cycles from reset release to lock, None without lock.
    phase_ps: magnitude of the mean line delay less one period after lock, None
    without lock. peak_ps: largest magnitude of a single edge's error after lock,
    None without lock. lost: launched edges that never reached tap 16.
    """
    times, delays, lost = line_delays(launch, arrival)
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
