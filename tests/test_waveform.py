from pathlib import Path

import numpy as np
import pytest

from measure.waveform import read_wrdata, rising_crossings

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_columns():
    data = read_wrdata(CASES / "waveform_edges.dat")
    assert list(data) == ["time", "v(s0)", "v(vdda)"]
    assert len(data["time"]) == 8
    assert data["v(s0)"][2] == pytest.approx(1.8)


def test_rising_crossings_interpolate_and_skip_falling_edges():
    data = read_wrdata(CASES / "waveform_edges.dat")
    crossings = rising_crossings(data["time"], data["v(s0)"], 0.9)
    # 1.5 ns on the slow edge, 5.15 ns on the fast one; the fall at 3.25 ns is not taken
    assert crossings == pytest.approx([1.5e-9, 5.15e-9], abs=1e-15)


def test_level_moves_crossing():
    data = read_wrdata(CASES / "waveform_edges.dat")
    crossings = rising_crossings(data["time"], data["v(s0)"], 0.45)
    assert crossings[0] == pytest.approx(1.25e-9, abs=1e-15)


def test_no_crossing_gives_empty_list():
    time = np.linspace(0, 1e-9, 5)
    assert len(rising_crossings(time, np.zeros(5), 0.9)) == 0


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_wrdata(CASES / "waveform_absent.dat")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "waveform_garbled.dat")


def test_mismatched_arrays_fail():
    with pytest.raises(ValueError):
        rising_crossings(np.zeros(4), np.zeros(3), 0.9)
