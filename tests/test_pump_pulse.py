import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pump_pulse_post", ROOT / "benches" / "pump_pulse_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

PERIOD = 4e-9
VDD = 1.8
TIME = np.arange(0, 140e-9, 5e-12)


def square(rises, width, ramp=20e-12):
    """High for width from each rise, with linear ramps centred on the edges."""
    value = np.zeros_like(TIME)
    for rise in rises:
        value += VDD * (np.clip((TIME - rise + ramp / 2) / ramp, 0, 1) - np.clip((TIME - rise - width + ramp / 2) / ramp, 0, 1))
    return value


def waves(ups=(27e-9, 43e-9), downs=(91e-9, 107e-9), up_step=2e-12, down_step=1.5e-12, width=500e-12):
    launch = 2e-9 + PERIOD * np.arange(34)
    shift = np.array([-up_step * np.sum(np.array(ups) < t) + down_step * np.sum(np.array(downs) < t) for t in launch])
    return {
        "s0": square(launch, PERIOD / 2), "s16": square(launch + PERIOD + shift, PERIOD / 2),
        "r0": square(launch, PERIOD / 2), "r16": square(launch + PERIOD, PERIOD / 2),
        "vdda": np.full_like(TIME, VDD), "acq": np.zeros_like(TIME),
        "up": square(ups, width), "dn": square(downs, width),
        "up_gate": VDD - square(np.array(ups) + 100e-12, width - 40e-12),
        "dn_gate": square(np.array(downs) + 100e-12, width - 60e-12),
    }


def test_known_steps():
    up, down, up_events, down_events = post.step_figures(TIME, waves())
    assert (up_events, down_events) == (2, 2)
    assert up == pytest.approx(2.0, abs=0.02)
    assert down == pytest.approx(1.5, abs=0.02)


def test_wrong_way_is_negative():
    up, down, _, _ = post.step_figures(TIME, waves(up_step=-2e-12))
    assert up == pytest.approx(-2.0, abs=0.02)


def test_on_times_by_gate_polarity():
    wave = waves()
    level = VDD / 2
    assert np.min(post.on_times(TIME, wave["up_gate"], level, active_high=False)) == pytest.approx(460, abs=6)
    assert np.min(post.on_times(TIME, wave["dn_gate"], level, active_high=True)) == pytest.approx(440, abs=6)


def test_narrowest_of_unequal_pulses_both_orders():
    level = VDD / 2
    for first, second in ((300e-12, 200e-12), (200e-12, 300e-12)):
        gate = square([10e-9], first) + square([30e-9], second)
        assert np.min(post.on_times(TIME, gate, level, active_high=True)) == pytest.approx(200, abs=6)


def test_down_burst_first_fails():
    with pytest.raises(ValueError):
        post.step_figures(TIME, waves(ups=(91e-9, 107e-9), downs=(27e-9, 43e-9)))


def test_acquire_event_fails():
    wave = waves()
    wave["acq"] = np.full_like(TIME, VDD)
    with pytest.raises(ValueError):
        post.step_figures(TIME, wave)


def test_missing_pulses_fail():
    with pytest.raises(ValueError):
        post.on_times(TIME, np.zeros_like(TIME), VDD / 2, active_high=True)
