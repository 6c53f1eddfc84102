import numpy as np
import pytest

from measure.lock import line_delays, lock_figures, settled_from

PERIOD = 4e-9


def run(errors, start=2e-9):
    launch = start + PERIOD * np.arange(len(errors))
    return launch, launch + PERIOD + np.asarray(errors)


def test_known_lock():
    # 500 ps short, closing 20 ps a cycle, then a 5 ps residue with 4 ps of dither
    errors = [-500e-12 + 20e-12 * k for k in range(25)] + [5e-12 + 4e-12 * (-1) ** k for k in range(60)]
    launch, arrival = run(errors)
    cycles, phase = lock_figures(launch, arrival, PERIOD, release=0.0)
    # the mean of the 8 edges ending at launch 29 (-11 ps) is the first to stay within
    # 15 ps; launch 29 is 29.5 periods after the release
    assert cycles == 30
    assert phase == pytest.approx(5, abs=0.3)


def test_sign_of_error_is_magnitude():
    launch, arrival = run([-9e-12] * 60)
    assert lock_figures(launch, arrival, PERIOD, 0.0)[1] == pytest.approx(9, abs=1e-6)


def test_no_lock_is_none():
    launch, arrival = run([40e-12 * (-1) ** k + 30e-12 for k in range(60)])
    cycles, phase = lock_figures(launch, arrival, PERIOD, release=0.0)
    assert cycles is None
    assert phase == pytest.approx(30, abs=1e-6)


def test_late_lock_needs_hold():
    errors = [300e-12] * 50 + [0.0] * 10
    assert settled_from(errors, 15e-12) is None


def test_swapped_edges_fail():
    launch, arrival = run([0.0] * 20)
    with pytest.raises(ValueError):
        line_delays(arrival, launch)


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        line_delays([1e-9], [])
