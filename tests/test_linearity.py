from pathlib import Path

import numpy as np
import pytest

from measure.linearity import launch_table, tap_linearity, worst_magnitude

CASES = Path(__file__).parent / "cases"


def test_uniform_taps_are_ideal():
    dnl, inl = tap_linearity(np.arange(17) * 250e-12 + 1e-9)
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_long_bin_known_answer():
    times = np.loadtxt(CASES / "linearity_long_bin.txt")
    dnl, inl = tap_linearity(times)
    # four bins over 1125 ps, so 281.25 ps a bin; the second bin is 375 ps
    assert dnl == pytest.approx([250 / 281.25 - 1, 375 / 281.25 - 1, 250 / 281.25 - 1, 250 / 281.25 - 1])
    assert inl == pytest.approx([0, 250 / 281.25 - 1, 625 / 281.25 - 2, 875 / 281.25 - 3, 0], abs=1e-12)
    assert inl[2] > 0


def test_late_tap_has_positive_inl():
    times = np.arange(5) * 100e-12
    times[1] += 20e-12
    dnl, inl = tap_linearity(times)
    assert inl[1] == pytest.approx(0.2)
    assert dnl[0] == pytest.approx(0.2)
    assert dnl[1] == pytest.approx(-0.2)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([0.1, -0.3]) == pytest.approx(0.3)
    assert worst_magnitude([-0.3, 0.1]) == pytest.approx(0.3)
    assert worst_magnitude([0.3, -0.1]) == pytest.approx(0.3)
    assert worst_magnitude([-0.1, 0.3]) == pytest.approx(0.3)


def test_launch_table_pairs_edges_by_count():
    crossings = [np.array([1.0, 5.0, 9.0]), np.array([2.0, 6.0, 10.0]), np.array([5.5, 9.5])]
    table = launch_table(crossings)
    assert table.tolist() == [[1.0, 2.0, 5.5], [5.0, 6.0, 9.5]]


def test_launch_table_fails_on_silent_tap():
    with pytest.raises(ValueError):
        launch_table([np.array([1.0]), np.array([])])


@pytest.mark.parametrize("times", [
    [0.0, 1.0],
    [0.0, np.nan, 2.0, 3.0],
    [3.0, 2.0, 1.0, 0.0],
])
def test_bad_tap_times_fail(times):
    with pytest.raises(ValueError):
        tap_linearity(times)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_magnitude([])
