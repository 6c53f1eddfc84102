import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import line_delays, lock_figures, settled_from

PERIOD = 4e-9
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(errors, start=2e-9):
    launch = start + PERIOD * np.arange(len(errors))
    return launch, launch + PERIOD + np.asarray(errors)


def post(case, tmp_path):
    """Figures that benches/lock_post.py prints for one case waveform."""
    shutil.copy(CASES / f"{case}.dat", tmp_path / "lock.dat")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_post.py"), "lock", "10"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_known_lock():
    # 500 ps short, closing 20 ps a cycle, then a 5 ps residue with 4 ps of dither
    errors = [-500e-12 + 20e-12 * k for k in range(25)] + [5e-12 + 4e-12 * (-1) ** k for k in range(60)]
    launch, arrival = run(errors)
    found = lock_figures(launch, arrival, PERIOD, release=0.0)
    # the mean of the 8 edges ending at launch 29 (-11 ps) is the first to stay within
    # 15 ps; launch 29 is 29.5 periods after the release
    assert found["cycles"] == 30
    assert found["phase_ps"] == pytest.approx(5, abs=0.3)
    assert found["peak_ps"] == pytest.approx(9, abs=0.01)
    assert found["lost"] == 0


def test_sign_of_error_is_magnitude():
    launch, arrival = run([-9e-12] * 60)
    assert lock_figures(launch, arrival, PERIOD, 0.0)["phase_ps"] == pytest.approx(9, abs=1e-6)


def test_no_lock_is_none():
    launch, arrival = run([40e-12 * (-1) ** k + 30e-12 for k in range(60)])
    found = lock_figures(launch, arrival, PERIOD, release=0.0)
    assert found["cycles"] is None and found["phase_ps"] is None and found["peak_ps"] is None


def test_late_lock_needs_hold():
    errors = [300e-12] * 50 + [0.0] * 10
    assert settled_from(errors, 15e-12) is None


def test_lost_pulse_is_repaired():
    errors = [3e-12 * (-1) ** k for k in range(40)]
    launch, arrival = run(errors)
    times, delays, lost = line_delays(launch, np.delete(arrival, [12, 13]), PERIOD)
    assert lost == 2
    assert np.max(np.abs(delays - PERIOD)) < 4e-12
    assert times[12] == launch[14]


def test_fast_speed_up_is_not_a_lost_pulse():
    # a reset pull-up takes the line from 3.7 periods to 0.7 in a few cycles
    errors = [11e-9 - 2e-9 * k for k in range(6)] + [-1.2e-9] * 30
    launch, arrival = run(errors)
    times, delays, lost = line_delays(launch, arrival, PERIOD)
    assert lost == 0
    assert np.allclose(delays - PERIOD, errors)


def test_pulses_swallowed_before_the_release():
    # a starved line passes only the launches from 5 on, then a reset makes it fully on
    launch = 2e-9 + PERIOD * np.arange(40)
    arrival = np.concatenate([launch[5:12] + 4.6 * PERIOD, launch[20:] + 0.7 * PERIOD])
    times, delays, lost = line_delays(launch, arrival, PERIOD, fast_from=70e-9)
    assert times[0] == launch[20]
    assert np.allclose(delays, 0.7 * PERIOD)
    assert lost == 0


def test_swapped_edges_fail():
    launch, arrival = run([0.0] * 20)
    with pytest.raises(ValueError):
        line_delays(arrival, launch, PERIOD)


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        line_delays([1e-9], [], PERIOD)


# WAVEFORM CASES

def test_case_settles(tmp_path):
    found = post("lock_settles", tmp_path)
    # mean of launches 17 to 24 is the first within 15 ps; launch 24 is 24 cycles after the release
    assert found["lock_cycles"] == 24
    assert found["phase_error_ps"] == pytest.approx(6, abs=0.2)
    assert found["peak_error_ps"] == pytest.approx(9, abs=0.2)
    assert found["locked_cycles"] == pytest.approx(35, abs=0.1)
    assert found["lost_pulses"] == 0


def test_case_never_locked_fails(tmp_path):
    found = post("lock_never_locked", tmp_path)
    assert found["lock_cycles"] >= 1e6 and found["phase_error_ps"] >= 1e6


def test_case_hunting_fails(tmp_path):
    found = post("lock_hunting", tmp_path)
    assert found["phase_error_ps"] >= 1e6 and found["peak_error_ps"] >= 1e6


def test_case_limit_cycle_shows_in_peak(tmp_path):
    # +40, +40, -40, -40 ps averages to zero over 8 edges
    found = post("lock_limit_cycle", tmp_path)
    assert found["phase_error_ps"] < 15
    assert found["peak_error_ps"] == pytest.approx(40, abs=0.2)


def test_case_lost_pulse_is_repaired(tmp_path):
    found = post("lock_lost_pulse", tmp_path)
    assert found["lost_pulses"] == 1
    assert found["lock_cycles"] == 24
    assert found["peak_error_ps"] == pytest.approx(9, abs=0.2)


def test_case_garbled_fails(tmp_path):
    (tmp_path / "lock.dat").write_text("0 0 0\n1 x 2\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_post.py"), "lock", "10"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "phase_error_ps = 1000000" in result.stdout
