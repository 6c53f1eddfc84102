import numpy as np


def line_delays(launch, arrival, period):
    """Delay of each tap 16 edge from the tap 0 edge that launched it, paired by count,
    and the count of launched edges that never arrived.

    The line must hold no edge at the start of the run and lose none before its first
    arrival. Edges can't overtake one another, so the k-th arrival belongs to the k-th
    launch until the line loses a pulse. A lost pulse pairs every later arrival with a
    launch one period too early, which shows as the delay growing by about a period from
    one edge to the next. A line that slows down moves far less than half a period in a
    cycle, so such a jump is taken as lost pulses and the pairing is moved on by their
    number. A line that may swallow edges before its first arrival needs follow_line.
    """
    launch, arrival = np.asarray(launch, float), np.asarray(arrival, float)
    if len(launch) < 2 or len(arrival) < 2:
        raise ValueError(f"too few edges to measure the line ({len(launch)} launched, {len(arrival)} arrived)")
    times, delays, lost = [], [], 0
    for number, edge in enumerate(arrival):
        index = number + lost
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


def follow_line(taps, period):
    """Follow every edge out of the line back to the tap 0 edge that launched it.

    taps holds the rising edges at tap 0, at each saved tap along the line and at the
    last tap, in line order. Each section's edge is paired with the latest edge into
    the section before it, which is right while every section is shorter than a period
    (a line below four periods, saved at taps 4, 8 and 12). A pulse swallowed anywhere
    in the line, before the first arrival or after it, then leaves its launch unpaired.
    Returns the launch time and delay of each edge out of the line, and the count of
    launches that never arrived, among those older than the last launch that did.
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

        # a section longer than a period reads one period short, and the reading jumps
        # up by nearly a period as the section comes back below a period
        section = edges - upstream[index]
        if np.any(np.diff(section) > period / 2):
            raise ValueError(f"section {number} grows by more than half a period in one edge")
        source = source[index]

    launch = taps[0][source]
    return launch, taps[-1] - launch, int(source[-1] + 1 - len(source))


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


def lock_figures(taps, period, release, limit=15e-12):
    """Figures of a lock run as a dict, from the rising edges at tap 0, the saved taps
    along the line and the last tap (see follow_line).

    Only edges out of the line after the release count. cycles: reference cycles from
    the release to lock, None without lock. phase_ps: magnitude of the mean line delay
    less one period after lock, None without lock. peak_ps: largest magnitude of a
    single edge's error after lock, None without lock. lost: launches from the release
    on that never reached the last tap.
    """
    taps = [np.asarray(edges, float) for edges in taps]
    times, delays, _ = follow_line(taps, period)
    after_release = taps[-1] > release
    times, delays = times[after_release], delays[after_release]
    if len(times) == 0:
        raise ValueError("no edge came out of the line after the release")
    lost = int(np.sum((taps[0] >= release) & (taps[0] <= times[-1])) - np.sum(times >= release))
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
