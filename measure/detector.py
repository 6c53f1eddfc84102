from dataclasses import dataclass

import numpy as np

from measure.waveform import crossings

SETTLE_BAND = 0.1  # fraction of vdd around the final level


@dataclass
class Decision:
    skew: float  # tap0 edge less tap16 edge, s; positive when tap16 leads
    later: float  # time of the later input edge, s
    early: int  # decided level, 1 or 0
    settle: float  # from the later edge until early stays in its band, s
    resolve: float  # from the later edge to the last mid-level crossing of early, s


def decisions(time, tap0, tap16, early, vdd, period, hold=3e-9):
    """One decision for each tap0 rising edge that has a tap16 edge within half a period."""
    level = vdd / 2
    edges0 = crossings(time, tap0, level)
    edges16 = crossings(time, tap16, level)
    if len(edges0) == 0 or len(edges16) == 0:
        raise ValueError("no rising edges on the detector inputs")
    found = []
    for edge0 in edges0:
        nearest = edges16[np.argmin(np.abs(edges16 - edge0))]
        if abs(nearest - edge0) > period / 2:
            raise ValueError(f"tap0 edge at {edge0:.4e} s has no tap16 edge within half a period")
        later = max(edge0, nearest)
        end = later + hold
        if end > time[-1]:
            raise ValueError(f"the run ends before the decision at {later:.4e} s is held")
        window = (time >= later) & (time <= end)
        final = np.interp(end, time, early)
        if SETTLE_BAND * vdd < final < (1 - SETTLE_BAND) * vdd:
            found.append(Decision(edge0 - nearest, later, -1, np.inf, np.inf))
            continue
        target = vdd if final > vdd / 2 else 0.0
        outside = np.abs(early[window] - target) > SETTLE_BAND * vdd
        times = time[window]
        settle = times[np.where(outside)[0][-1]] - later if outside.any() else 0.0
        mids = np.concatenate([
            crossings(times, early[window], level, rising=True),
            crossings(times, early[window], level, rising=False),
        ])
        resolve = mids.max() - later if len(mids) else 0.0
        found.append(Decision(edge0 - nearest, later, int(final > vdd / 2), settle, resolve))
    return found


def offset(found):
    """Skew at which early flips, from decisions sorted by skew; early must be monotonic."""
    if any(decision.early < 0 for decision in found):
        raise ValueError("a decision never settled to a logic level")
    ordered = sorted(found, key=lambda decision: decision.skew)
    levels = [decision.early for decision in ordered]
    flips = [index for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    if len(flips) != 1:
        raise ValueError(f"early is not monotonic in skew, it flips {len(flips)} times")
    index = flips[0]
    if levels[index] != 1:
        raise ValueError("early falls as tap16 leads more, the detector sense is inverted")
    return (ordered[index - 1].skew + ordered[index].skew) / 2


def resolve_time(found, skew, tolerance=0.75e-12):
    """Worst time to a changed early among decisions with the given skew magnitude."""
    times = []
    for previous, decision in zip(found, found[1:]):
        if abs(abs(decision.skew) - skew) <= tolerance and decision.early != previous.early:
            times.append(decision.resolve)
    if not times:
        raise ValueError(f"no decision at {skew:.1e} s of skew that changes early")
    return max(times)


def worst_settle(found, largest_skew):
    """Longest settling time among decisions with skew of at most largest_skew."""
    near = [decision.settle for decision in found if abs(decision.skew) <= largest_skew]
    if not near:
        raise ValueError("no decision near zero skew")
    return max(near)


def clock_to_early(found, clock_edges):
    """Shortest time from a clk_dll rising edge to the early change that follows it."""
    clock_edges = np.sort(np.asarray(clock_edges))
    delays = []
    for previous, decision in zip(found, found[1:]):
        if decision.early < 0 or decision.early == previous.early:
            continue
        change = decision.later + decision.resolve
        before = clock_edges[clock_edges <= change]
        if len(before) == 0:
            raise ValueError(f"no clk_dll edge before the change of early at {change:.4e} s")
        delays.append(change - before[-1])
    if not delays:
        raise ValueError("early never changed")
    return min(delays)
