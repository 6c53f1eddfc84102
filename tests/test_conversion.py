import numpy as np
import pytest

from measure.conversion import interval_figures, sample_words

PERIOD = 4e-9
LSB = 250e-12


def pairs():
    starts = np.array([10e-9, 40e-9, 70e-9])
    sizes = np.array([4, 37, 80])
    stops = starts + sizes * LSB
    valids = np.maximum(starts, stops) + np.array([10e-9, 12e-9, 14e-9])
    return starts, stops, valids, sizes


def test_exact_results():
    starts, stops, valids, sizes = pairs()
    figures = interval_figures(starts, stops, valids, sizes, PERIOD, LSB)
    assert figures == {"error_lsb": 0.0, "slips": 0, "latency_cycles": pytest.approx(3.5)}


def test_worst_error_either_order():
    starts, stops, valids, sizes = pairs()
    assert interval_figures(starts, stops, valids, sizes + [1, -3, 0], PERIOD, LSB)["error_lsb"] == 3
    assert interval_figures(starts, stops, valids, sizes + [-3, 1, 0], PERIOD, LSB)["error_lsb"] == 3


def test_slip_and_wrap():
    starts, stops, valids, sizes = pairs()
    figures = interval_figures(starts, stops, valids, (sizes + [16, 0, -1]) % 4096, PERIOD, LSB)
    assert figures["slips"] == 1
    assert figures["error_lsb"] == 16
    # a result one LSB short of zero reads 4095, which is -1 and no slip
    assert interval_figures([0.0], [0.0 + 0 * LSB], [10e-9], [4095], PERIOD, LSB)["slips"] == 0


def test_swapped_hits_count_as_negative():
    starts, stops, valids, sizes = pairs()
    figures = interval_figures(stops, starts, valids, sizes, PERIOD, LSB)
    assert figures["error_lsb"] == 160


def test_missing_result_fails():
    starts, stops, valids, sizes = pairs()
    with pytest.raises(ValueError):
        interval_figures(starts, stops, valids[:2], sizes[:2], PERIOD, LSB)


def test_early_result_fails():
    starts, stops, valids, sizes = pairs()
    with pytest.raises(ValueError):
        interval_figures(starts, stops, starts, sizes, PERIOD, LSB)


def test_sample_words():
    time = np.linspace(0, 10e-9, 11)
    bits = [np.where(time > 4e-9, 1.8, 0.0), np.zeros(11), np.where(time > 4e-9, 1.8, 0.0)]
    assert list(sample_words(time, bits, [2e-9, 6e-9])) == [0, 5]
    with pytest.raises(ValueError):
        sample_words(time, bits, [20e-9])
