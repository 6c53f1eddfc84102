import numpy as np


def line_delays(launch, arrival):
    """Delay of each tap 16 edge from the tap 0 edge that launched it, paired by count.

    The line must hold no edge at the start of the run and lose none, as in a warm start
    at the lock level. Lock runs, whose line may swallow pulses, use follow_line.
    """
    launch, arrival = np.asarray(launch, float), np.asarray(arrival, float)
    count = min(len(launch), len(arrival))
    if count < 2:
        raise ValueError(f"too few edges to measure the line ({len(launch)} launched, {len(arrival)} arrived)")
    delays = arrival[:count] - launch[:count]
    if np.any(delays <= 0):
        raise ValueError("a tap 16 edge comes before the tap 0 edge that launched it")
    return launch[:count], delays


def follow_line(taps, period):
    """Follow every edge out of the line back to the tap 0 edge that launched it.

    taps holds the rising edges at tap 0, at the saved taps along the line (4, 8, 12)
    and at tap 16, in line order. Each section's edge is paired with the latest edge
    into that section, which holds while every section is shorter than a period. A
    pulse that dies in any section then leaves its launch unpaired, whether it was
    launched before the first arrival or after it.

    Returns the launch time and the delay of each edge out of the line, and the number
    of launches older than the last one that arrived which never arrived.
    """
    taps = [np.asarray(edges, float) for edges in taps]
    if len(taps) < 2 or len(taps[0]) < 2 or len(taps[-1]) < 2:
        raise ValueError(f"too few edges to follow the line ({[len(edges) for edges in taps]} a tap)")

    source = np.arange(len(taps[0]))
    for number in range(1, len(taps)):
        upstream, edges = taps[number - 1], taps[number]
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"the edges at saved tap {number} are not in time order")
        index = np.searchsorted(upstream, edges) - 1
        if np.any(index < 0):
            raise ValueError(f"an edge at saved tap {number} comes before any edge into its section")
        if np.any(np.diff(index) == 0):
            raise ValueError(f"section {number} passes two edges for one edge in")

        # A section longer than a period reads a period short, so its reading jumps up by
        # nearly a period as it comes back below one. Fail there rather than misread.
        section = edges - upstream[index]
        if np.any(np.diff(section) > period / 2):
            raise ValueError(f"section {number} grows by more than half a period in one edge")
        source = source[index]

    launch = taps[0][source]
    return launch, taps[-1] - launch, int(source[-1] + 1 - len(source))


def settled_from(errors, limit, window=8, hold=16):
    """Index of the edge after which the running mean of errors stays within limit.

    Each mean is taken over the window of edges ending at its index. At least hold means
    must follow the first one that stays within limit, else None, so a run that ends
    just as the error comes in can't show a lock.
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


def first_rise(crossings, release):
    """First of the rising crossings after the release, None without one."""
    later = np.asarray(crossings, float)
    later = later[later > release]
    return later[0] if len(later) else None


def lock_figures(taps, period, release, limit=15e-12):
    """Figures of a lock run from the rising edges at the saved taps (see follow_line).

    Only edges that leave the line after the release count. Returns a dict:

    cycles     reference cycles from the release to lock, None without lock
    phase_ps   magnitude of the mean line delay less one period after lock
    peak_ps    largest magnitude of one edge's line delay less one period after lock
    lost       launches from the release on that never reached tap 16
    """
    taps = [np.asarray(edges, float) for edges in taps]
    times, delays, _ = follow_line(taps, period)
    after_release = taps[-1] > release
    times, delays = times[after_release], delays[after_release]
    if len(times) == 0:
        raise ValueError("no edge came out of the line after the release")
    launched = np.sum((taps[0] >= release) & (taps[0] <= times[-1]))
    lost = int(launched - np.sum(times >= release))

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
