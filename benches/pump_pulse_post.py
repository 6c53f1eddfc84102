import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.lock import line_delays  # noqa: E402
from measure.waveform import crossings, load_wrdata  # noqa: E402

FAILED = 99.0
PERIOD = 4e-9
SETTLE = 12e-9    # launches this long after an event see vbp settled
START = 10e-9     # the bias settles from the warm start first


def mean_delay(times, delays, start, end):
    chosen = (times >= start) & (times < end)
    if np.sum(chosen) < 3:
        raise ValueError(f"fewer than 3 launches between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return np.mean(delays[chosen])


def step_figures(time, wave):
    """Line delay moved per up event and per down event, in ps, against the twin."""
    level = np.median(wave["vdda"]) / 2
    times, delays, _ = line_delays(crossings(time, wave["s0"], level), crossings(time, wave["s16"], level), PERIOD)
    twin_times, twin, _ = line_delays(crossings(time, wave["r0"], level), crossings(time, wave["r16"], level), PERIOD)
    count = min(len(delays), len(twin))
    # the twin's taps carry lighter loads, so its launches may sit a fixed time apart
    if np.ptp(times[:count] - twin_times[:count]) > 1e-12:
        raise ValueError("the two lines are not launched by the same clock edges")
    times, difference = times[:count], delays[:count] - twin[:count]
    ups, downs = crossings(time, wave["up"], level), crossings(time, wave["dn"], level)
    if len(ups) == 0 or len(downs) == 0 or ups[-1] > downs[0]:
        raise ValueError(f"expected a burst of up events before one of down events ({len(ups)} up, {len(downs)} down)")
    if np.any(np.interp(np.concatenate([ups, downs]), time, wave["acq"]) > level):
        raise ValueError("a pump event used the acquire current")
    before = mean_delay(times, difference, START, ups[0] - 1e-9)
    after_up = mean_delay(times, difference, ups[-1] + SETTLE, downs[0] - 1e-9)
    after_down = mean_delay(times, difference, downs[-1] + SETTLE, times[-1] + 1e-12)
    return (before - after_up) / len(ups) * 1e12, (after_down - after_up) / len(downs) * 1e12, len(ups), len(downs)


def on_times(time, gate, level, active_high):
    """Widths of the pulses that turn a switch on, from its gate waveform, in ps."""
    starts = crossings(time, gate, level, rising=active_high)
    ends = crossings(time, gate, level, rising=not active_high)
    widths = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if len(widths) < 2:
        raise ValueError(f"fewer than two pulses at a switch gate ({len(widths)})")
    return np.array(widths) * 1e12


def main():
    try:
        names = ["s0", "s16", "r0", "r16", "vctrl", "vdda", "up", "dn", "acq", "up_gate", "dn_gate"]
        time, wave = load_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "pump_pulse.dat", names)
        level = np.median(wave["vdda"]) / 2
        # the up switch is a pfet, on while its gate is low
        up_widths = on_times(time, wave["up_gate"], level, active_high=False)
        down_widths = on_times(time, wave["dn_gate"], level, active_high=True)
        up, down, up_events, down_events = step_figures(time, wave)
    except (KeyError, OSError, ValueError) as error:
        print(f"pump_pulse_post: {error}", file=sys.stderr)
        print(f"on_time_ps = {-FAILED}")
        print(f"step_ps = {FAILED}")
        return 1
    print(f"span_ns = {time[-1] * 1e9:.0f}")
    print(f"on_time_up_ps = {np.min(up_widths):.1f}")
    print(f"on_time_down_ps = {np.min(down_widths):.1f}")
    print(f"on_time_ps = {min(np.min(up_widths), np.min(down_widths)):.1f}")
    print(f"up_events = {up_events}")
    print(f"down_events = {down_events}")
    print(f"step_up_ps = {up:.3f}")
    print(f"step_down_ps = {down:.3f}")
    # an event that moves the line the wrong way must fail as well
    print(f"step_ps = {max(abs(up), abs(down)) if min(up, down) > 0 else FAILED:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
