import pathlib

import numpy as np
import pytest

from measure import detector
from measure.waveform import load_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 4e-9
EDGE = 50e-12


def ramp(time, start, rise):
    return np.clip((time - start) / rise, 0.0, 1.0)


def synthetic(skews, offset=0.0, delay=500e-12, slow=None):
    """Clock edges every period, tap16 ahead by each skew, early from an ideal arbiter with an offset."""
    time = np.arange(0.0, (len(skews) + 1) * PERIOD, 1e-12)
    tap0 = np.zeros_like(time)
    tap16 = np.zeros_like(time)
    early = np.zeros_like(time)
    level = 0
    for cycle, skew in enumerate(skews):
        edge0 = PERIOD / 2 + cycle * PERIOD
        edge16 = edge0 - skew
        for wave, edge in ((tap0, edge0), (tap16, edge16)):
            start = edge - EDGE / 2
            wave += VDD * (ramp(time, start, EDGE) - ramp(time, start + PERIOD / 2, EDGE))
        decided = 1 if skew > offset else 0
        later = max(edge0, edge16)
        extra = slow.get(cycle, 0.0) if slow else 0.0
        if decided != level:
            step = ramp(time, later + delay + extra - EDGE / 2, EDGE)
            early += VDD * step if decided else -VDD * step
            level = decided
    return time, tap0, tap16, early


SKEWS = [20e-12, -20e-12, 0.0, 1e-12, -1e-12, 2e-12, -2e-12, 4e-12, -4e-12, 6e-12, -6e-12]


def run(skews, **options):
    time, tap0, tap16, early = synthetic(skews, **options)
    return detector.decisions(time, tap0, tap16, early, VDD, PERIOD)


def test_offset_known_answer():
    found = run(SKEWS, offset=3e-12)
    assert detector.offset(found) == pytest.approx(3e-12, abs=0.3e-12)


def test_offset_negative_known_answer():
    found = run(SKEWS, offset=-3e-12)
    assert detector.offset(found) == pytest.approx(-3e-12, abs=0.3e-12)


def test_skew_sign_follows_tap16_lead():
    found = run([10e-12, -7e-12])
    assert found[0].skew == pytest.approx(10e-12, abs=0.1e-12)
    assert found[1].skew == pytest.approx(-7e-12, abs=0.1e-12)
    assert [decision.early for decision in found] == [1, 0]


def test_swapped_inputs_fail():
    time, tap0, tap16, early = synthetic(SKEWS, offset=0.5e-12)
    found = detector.decisions(time, tap16, tap0, early, VDD, PERIOD)
    with pytest.raises(ValueError, match="inverted"):
        detector.offset(found)


def test_resolve_known_answer():
    found = run(SKEWS, offset=0.5e-12, delay=400e-12)
    assert detector.resolve_time(found, 2e-12) == pytest.approx(400e-12, abs=2e-12)


def test_resolve_takes_worst_in_either_order():
    # cycles 5 and 6 hold the +2 ps and -2 ps decisions
    first = run(SKEWS, offset=0.5e-12, slow={5: 100e-12})
    second = run(SKEWS, offset=0.5e-12, slow={6: 100e-12})
    assert detector.resolve_time(first, 2e-12) == pytest.approx(600e-12, abs=2e-12)
    assert detector.resolve_time(second, 2e-12) == pytest.approx(600e-12, abs=2e-12)


def test_settle_takes_worst_in_either_order():
    first = run(SKEWS, offset=0.5e-12, slow={3: 200e-12})
    second = run(SKEWS, offset=0.5e-12, slow={4: 200e-12})
    assert detector.worst_settle(first, 2.5e-12) == pytest.approx(720e-12, abs=5e-12)
    assert detector.worst_settle(second, 2.5e-12) == pytest.approx(720e-12, abs=5e-12)


def test_clock_to_early_known_answer():
    found = run(SKEWS, offset=0.5e-12, delay=400e-12)
    clocks = [decision.later + 300e-12 for decision in found]
    assert detector.clock_to_early(found, clocks) == pytest.approx(100e-12, abs=2e-12)


def test_clock_to_early_takes_shortest_in_either_order():
    found = run(SKEWS, offset=0.5e-12, delay=400e-12)
    for slow in (3, 4):
        clocks = [decision.later + (350e-12 if index == slow else 300e-12) for index, decision in enumerate(found)]
        assert detector.clock_to_early(found, clocks) == pytest.approx(50e-12, abs=2e-12)


def test_clock_after_change_fails():
    found = run(SKEWS, offset=0.5e-12, delay=400e-12)
    with pytest.raises(ValueError):
        detector.clock_to_early(found, [found[-1].later + 1e-9])


def test_hung_decision_fails():
    time, tap0, tap16, early = synthetic(SKEWS, offset=0.5e-12)
    hang = (time > PERIOD * 2.5) & (time < PERIOD * 3.5)
    early[hang] = VDD / 2
    found = detector.decisions(time, tap0, tap16, early, VDD, PERIOD)
    assert any(decision.early < 0 for decision in found)
    with pytest.raises(ValueError, match="never settled"):
        detector.offset(found)
    assert detector.worst_settle(found, 2.5e-12) == np.inf


def test_non_monotonic_fails():
    time, tap0, tap16, early = synthetic([20e-12, -20e-12, 5e-12, -5e-12])
    early_flipped = VDD - early
    found = detector.decisions(time, tap0, tap16, early_flipped, VDD, PERIOD)
    with pytest.raises(ValueError):
        detector.offset(found)


def test_missing_tap16_edges_fail():
    time, tap0, tap16, early = synthetic(SKEWS)
    with pytest.raises(ValueError):
        detector.decisions(time, tap0, np.zeros_like(tap16), early, VDD, PERIOD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_wrdata(tmp_path / "detector.txt", ["tap0", "tap16"])


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        load_wrdata(CASES / "detector_garbled.txt", ["tap0", "tap16"])


def test_short_row_fails():
    with pytest.raises(ValueError):
        load_wrdata(CASES / "detector_short_row.txt", ["tap0", "tap16", "early"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "detector.txt"
    np.savetxt(path, np.column_stack([np.arange(4.0), np.ones(4)] * 2))
    with pytest.raises(ValueError):
        load_wrdata(path, ["tap0", "tap16", "early"])
