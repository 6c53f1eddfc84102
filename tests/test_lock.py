import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import first_rise, follow_line, line_delays, lock_figures, settled_from
from cases.make_lock_cases import tap_edges

PERIOD = 4e-9
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SECTIONS = (0.0, 0.21, 0.48, 0.74, 1.0)


def run(errors, start=2e-9):
    launch = start + PERIOD * np.arange(len(errors))
    return launch, launch + PERIOD + np.asarray(errors)


def line(errors, start=2e-9, lost=None):
    """Edges at the saved taps, with the test's own section lengths."""
    return tap_edges(errors, lost, start, SECTIONS)


def post_run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lock_post.py"), "lock", "10"],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(path)})


def post(case, tmp_path):
    """Figures that benches/lock_post.py prints for one case waveform."""
    shutil.copy(CASES / f"{case}.dat", tmp_path / "lock.dat")
    result = post_run(tmp_path)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# FIGURES OF A LOCK

def test_known_lock():
    # 500 ps short, closing 20 ps a cycle, then a 5 ps residue with 4 ps of dither
    errors = [-500e-12 + 20e-12 * k for k in range(25)] + [5e-12 + 4e-12 * (-1) ** k for k in range(60)]
    found = lock_figures(line(errors), PERIOD, release=0.0)
    # the mean of the 8 edges ending at launch 29 (-11 ps) is the first to stay within
    # 15 ps; launch 29 is 29.5 periods after the release
    assert found["cycles"] == 30
    assert found["phase_ps"] == pytest.approx(5, abs=0.3)
    assert found["peak_ps"] == pytest.approx(9, abs=0.01)
    assert found["lost"] == 0


def test_cycles_count_from_the_release():
    errors = [-500e-12 + 20e-12 * k for k in range(25)] + [5e-12] * 60
    early = lock_figures(line(errors), PERIOD, release=0.0)["cycles"]
    late = lock_figures(line(errors), PERIOD, release=10 * PERIOD)["cycles"]
    assert early - late == 10


def test_sign_of_error_is_magnitude():
    assert lock_figures(line([-9e-12] * 60), PERIOD, 0.0)["phase_ps"] == pytest.approx(9, abs=1e-6)
    assert lock_figures(line([9e-12] * 60), PERIOD, 0.0)["phase_ps"] == pytest.approx(9, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_is_largest_magnitude_either_side(sign):
    # +12 ps and -7 ps, and the mirror, both read a 12 ps peak
    errors = [sign * (12e-12 if k % 2 else -7e-12) for k in range(60)]
    found = lock_figures(line(errors), PERIOD, 0.0)
    assert found["peak_ps"] == pytest.approx(12, abs=1e-6)
    assert found["phase_ps"] == pytest.approx(2.5, abs=0.2)


def test_peak_counts_only_after_lock():
    # a 200 ps overshoot during acquisition is not a peak after lock
    errors = [200e-12] * 10 + [3e-12] * 40
    found = lock_figures(line(errors), PERIOD, 0.0)
    assert found["peak_ps"] == pytest.approx(3, abs=1e-6)


def test_no_lock_is_none():
    found = lock_figures(line([40e-12 * (-1) ** k + 30e-12 for k in range(60)]), PERIOD, release=0.0)
    assert found["cycles"] is None and found["phase_ps"] is None and found["peak_ps"] is None


def test_late_lock_needs_hold():
    errors = [300e-12] * 50 + [0.0] * 10
    assert settled_from(errors, 15e-12) is None


def test_mean_outside_on_either_side_resets_lock():
    # only the window of edges 20 to 27 reads 16 ps (or -16 ps), so lock comes at edge
    # 28, whose window of edges 21 to 28 is the first to stay within 15 ps
    for sign in (1, -1):
        errors = [0.0] * 20 + [sign * 16e-12] * 8 + [0.0] * 30
        assert settled_from(errors, 15e-12) == 28


def test_edges_before_the_release_do_not_count():
    errors = [300e-12] * 30 + [2e-12] * 30
    found = lock_figures(line(errors, start=0.0), PERIOD, release=30 * PERIOD)
    assert found["cycles"] == 7 and found["peak_ps"] == pytest.approx(2, abs=1e-6)


# LOCKED

def test_locked_rise_after_the_release():
    assert first_rise([5e-9, 150e-9, 300e-9], 10e-9) == 150e-9


def test_locked_high_from_before_the_release_has_not_risen():
    assert first_rise([5e-9], 10e-9) is None
    assert first_rise([], 10e-9) is None


# PAIRING BY COUNT (warm starts)

def test_count_pairing():
    launch, arrival = run([3e-12, -5e-12] * 10)
    times, delays = line_delays(launch, arrival)
    assert np.allclose(delays - PERIOD, [3e-12, -5e-12] * 10)
    assert np.allclose(times, launch)


def test_swapped_edges_fail():
    launch, arrival = run([0.0] * 20)
    with pytest.raises(ValueError):
        line_delays(arrival, launch)


def test_missing_edges_fail():
    with pytest.raises(ValueError):
        line_delays([1e-9], [])


# FOLLOWING EDGES DOWN THE LINE

def test_swallowed_start_is_followed():
    # 2.2 periods long, the first 18 pulses die in the third section
    errors = [1.2 * PERIOD - 150e-12 * k for k in range(36)] + [-100e-12] * 10
    taps = line(errors, lost={k: 3 for k in range(18)})
    times, delays, lost = follow_line(taps, PERIOD)
    assert lost == 18
    assert times[0] == taps[0][18]
    assert np.allclose(delays, PERIOD + np.array(errors[18:]))


def test_lost_pulse_in_each_section():
    errors = [5e-12] * 40
    taps = line(errors, lost={6: 1, 13: 2, 20: 3, 27: 4})
    times, delays, lost = follow_line(taps, PERIOD)
    assert lost == 4
    assert np.allclose(delays, PERIOD + 5e-12)
    assert not np.isin(taps[0][[6, 13, 20, 27]], times).any()


def test_pulses_swallowed_before_the_release():
    # a starved line passes only the launches from 5 on, then a reset makes it fully
    # on and the pulses launched as it speeds up die in the second section
    lost = {**{k: 2 for k in range(5)}, **{k: 2 for k in range(12, 20)}}
    taps = line([2.6 * PERIOD] * 12 + [-0.3 * PERIOD] * 28, lost=lost)
    times, delays, lost = follow_line(taps, PERIOD)
    assert times[0] == taps[0][5] and times[7] == taps[0][20]
    assert np.allclose(delays, [3.6 * PERIOD] * 7 + [0.7 * PERIOD] * 20)
    assert lost == 13


def test_lost_pulses_after_the_release():
    errors = [4e-12] * 50
    taps = line(errors, start=0.0, lost={3: 2, 30: 1, 31: 4})
    assert lock_figures(taps, PERIOD, release=10 * PERIOD)["lost"] == 2


@pytest.mark.parametrize("errors", [[20e-12, -30e-12] * 20, [-30e-12, 20e-12] * 20])
def test_unequal_errors_keep_their_launches(errors):
    # a pairing off by one launch would read about a period out
    times, delays, _ = follow_line(line(errors), PERIOD)
    assert np.allclose(delays - PERIOD, errors)
    assert np.allclose(times, 2e-9 + PERIOD * np.arange(40))


def test_reversed_taps_fail():
    with pytest.raises(ValueError):
        follow_line(line([0.0] * 20)[::-1], PERIOD)


def test_section_passing_a_period_fails():
    # the last section shrinks from 1.2 to 0.8 periods, which it reads as 0.2 and 0.8
    taps = line([2.2 * PERIOD - 0.1 * PERIOD * k for k in range(10)])
    taps[4] = taps[3] + 1.2 * PERIOD - 0.05 * PERIOD * np.arange(10)
    with pytest.raises(ValueError):
        follow_line(taps, PERIOD)


def test_extra_edge_out_fails():
    taps = line([0.0] * 20)
    taps[2] = np.sort(np.append(taps[2], taps[2][10] + 0.3 * PERIOD))
    with pytest.raises(ValueError):
        follow_line(taps, PERIOD)


def test_edge_out_before_any_in_fails():
    taps = line([0.0] * 20)
    taps[1] = np.insert(taps[1], 0, 1e-9)
    with pytest.raises(ValueError):
        follow_line(taps, PERIOD)


def test_edges_out_of_order_fail():
    taps = line([0.0] * 20)
    taps[3][[4, 5]] = taps[3][[5, 4]]
    with pytest.raises(ValueError):
        follow_line(taps, PERIOD)


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        follow_line([[1e-9, 5e-9], [1.5e-9], [2e-9]], PERIOD)


def test_nothing_out_after_the_release_fails():
    with pytest.raises(ValueError):
        lock_figures(line([0.0] * 20), PERIOD, release=100 * PERIOD)


# WAVEFORM CASES

def test_case_settles(tmp_path):
    found = post("lock_settles", tmp_path)
    # mean of launches 17 to 24 is the first within 15 ps; launch 24 is 24 cycles after the release
    assert found["lock_cycles"] == 24
    assert found["phase_error_ps"] == pytest.approx(6, abs=0.2)
    assert found["peak_error_ps"] == pytest.approx(9, abs=0.2)
    assert found["locked_cycles"] == pytest.approx(35, abs=0.1)
    assert found["locked_at_end"] == 1
    assert found["lost_pulses"] == 0


def test_case_never_locked_fails(tmp_path):
    # the error settles, but LOCKED never rises
    found = post("lock_never_locked", tmp_path)
    assert found["lock_cycles"] >= 1e6 and found["phase_error_ps"] >= 1e6 and found["peak_error_ps"] >= 1e6
    assert found["locked_cycles"] >= 1e6


def test_case_hunting_fails(tmp_path):
    found = post("lock_hunting", tmp_path)
    assert found["lock_cycles"] >= 1e6 and found["phase_error_ps"] >= 1e6 and found["peak_error_ps"] >= 1e6


@pytest.mark.parametrize("case, phase", [("lock_limit_cycle", 7.5), ("lock_limit_cycle_low", 5.59)])
def test_case_limit_cycle_shows_in_peak(tmp_path, case, phase):
    # +40, +40, -25, -25 ps averages to 7.5 ps over 8 edges. In the mirror the first
    # -40 ps pair delays lock by two edges, so 34 edges follow it, two of them +25 ps.
    found = post(case, tmp_path)
    assert found["phase_error_ps"] == pytest.approx(phase, abs=0.2)
    assert found["peak_error_ps"] == pytest.approx(40, abs=0.2)


def test_case_lost_pulse_is_found(tmp_path):
    found = post("lock_lost_pulse", tmp_path)
    assert found["lost_pulses"] == 1
    assert found["lock_cycles"] == 24
    assert found["peak_error_ps"] == pytest.approx(9, abs=0.2)


def test_case_lost_midline(tmp_path):
    found = post("lock_lost_midline", tmp_path)
    assert found["lost_pulses"] == 3
    assert found["lock_cycles"] == 24
    assert found["phase_error_ps"] == pytest.approx(6, abs=0.2)


def test_case_swallowed_start_locks(tmp_path):
    # +11 ps with 3 ps of dither; the pulse 400 ps narrower at s16 reads 389 ps if the
    # falling edges were taken, and pairing by count reads 18 periods
    found = post("lock_swallowed_start", tmp_path)
    assert found["lost_pulses"] == 18
    assert found["phase_error_ps"] == pytest.approx(11, abs=0.2)
    assert found["peak_error_ps"] == pytest.approx(14, abs=0.2)
    # mean of launches 30 to 37 is the first within 15 ps
    assert found["lock_cycles"] == 37
    assert found["locked_cycles"] == pytest.approx(47.5, abs=0.1)


@pytest.mark.parametrize("case", ["lock_garbled", "lock_two_taps"])
def test_case_bad_file_fails(tmp_path, case):
    shutil.copy(CASES / f"{case}.dat", tmp_path / "lock.dat")
    result = post_run(tmp_path)
    assert result.returncode != 0
    for name in ("lock_cycles", "phase_error_ps", "peak_error_ps"):
        assert f"{name} = 1000000" in result.stdout


def test_missing_file_fails(tmp_path):
    result = post_run(tmp_path)
    assert result.returncode != 0
    assert "lock_cycles = 1000000" in result.stdout
    assert "phase_error_ps = 1000000" in result.stdout


def test_missing_arguments_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "lock_post.py"), "lock"],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
