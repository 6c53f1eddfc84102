import numpy as np


def line_delays(launch, arrival):
    """Delay of each tap 16 edge from the tap 0 edge that launched it.

    The line holds no edge at the start of a run, so the k-th rising edge at tap 16
    belongs to the k-th rising edge at tap 0.
    """
    launch, arrival = np.asarray(launch, float), np.asarray(arrival, float)
    count = min(len(launch), len(arrival))
    if count < 2:
        raise ValueError(f"too few edges to measure the line ({len(launch)} launched, {len(arrival)} arrived)")
    delays = arrival[:count] - launch[:count]
    if np.any(delays <= 0):
        raise ValueError("a tap 16 edge comes before the tap 0 edge that launched it")
    return launch[:count], delays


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
    """(lock_cycles, phase_error_ps): cycles from reset release to lock, and the mean
    line delay less one period after lock. Without lock, lock_cycles is None and the
    phase error is that of the last 8 edges."""
    times, delays = line_delays(launch, arrival)
    errors = delays - period
    start = settled_from(errors, limit)
    if start is None:
        return None, abs(np.mean(errors[-8:])) * 1e12
    cycles = max(0.0, np.ceil((times[start] - release) / period))
    return cycles, abs(np.mean(errors[start:])) * 1e12
