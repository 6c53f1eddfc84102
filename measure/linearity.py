import numpy as np


def tap_linearity(times):
    """DNL and INL of tap times in LSB, against a line through the first and last tap.

    times holds the crossing times of taps 0 to N for one launched edge, so N bins.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 3:
        raise ValueError("need the crossing times of at least three taps")
    if not np.all(np.isfinite(times)):
        raise ValueError("a tap time is missing")
    bins = len(times) - 1
    span = times[-1] - times[0]
    if span <= 0:
        raise ValueError("last tap does not follow the first")
    lsb = span / bins
    dnl = np.diff(times) / lsb - 1
    inl = (times - times[0]) / lsb - np.arange(bins + 1)
    return dnl, inl


def launch_table(crossings):
    """Arrange rising crossings per tap into rows of one launched edge each.

    The line starts quiet, so the m-th rising edge of every tap comes from the m-th launch.
    Launches not seen at every tap are dropped.
    """
    counts = [len(tap) for tap in crossings]
    if not counts or min(counts) == 0:
        raise ValueError("a tap has no rising edge")
    complete = min(counts)
    return np.array([[tap[m] for tap in crossings] for m in range(complete)])


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(np.max(np.abs(values)))
