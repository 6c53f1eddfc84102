import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "taps_post.py"
CASES = Path(__file__).parent / "cases"


def write_taps(path, tap_times, names=None):
    """One rising ramp of 100 ps a tap, centred on its time, on a 25 ps grid."""
    names = names or [f"v(s{k})" for k in range(len(tap_times))]
    time = np.arange(0, 6e-9, 25e-12)
    columns = [np.full_like(time, 1.8)]
    for centre in tap_times:
        columns.append(np.clip((time - centre) / 100e-12 + 0.5, 0, 1) * 1.8)
    table = np.column_stack([time] + columns)
    header = " time v(vdda) " + " ".join(names)
    np.savetxt(path, table, fmt="%.6e", header=header, comments="")


def run_post(folder, seed="7"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": seed, "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_long_wrap_bin_is_found(tmp_path):
    # taps 250 ps apart, and tap 16 (the detector's) 50 ps late, so bin 15 is 300 ps
    times = [1e-9 + 250e-12 * k for k in range(16)] + [1e-9 + 4050e-12]
    write_taps(tmp_path / "taps.dat", times)
    code, figures = run_post(tmp_path)
    lsb = 4050 / 16
    assert code == 0
    assert figures["worst_bin"] == 15
    assert figures["dnl_lsb"] == pytest.approx(300 / lsb - 1, abs=1e-3)
    assert figures["worst_bin_dnl"] > 0
    assert figures["inl_lsb"] == pytest.approx(15 * (1 - 250 / lsb), abs=1e-3)
    assert figures["sample"] == 7


def test_early_tap_gives_negative_bin(tmp_path):
    times = [1e-9 + 250e-12 * k for k in range(17)]
    times[5] -= 50e-12
    write_taps(tmp_path / "taps.dat", times)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["worst_bin"] in (4, 5)
    assert figures["dnl_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=1e-3)


def test_missing_tap_fails(tmp_path):
    times = [1e-9 + 250e-12 * k for k in range(16)]
    write_taps(tmp_path / "taps.dat", times)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures["dnl_lsb"] == 99
    assert figures["inl_lsb"] == 99


def test_garbled_file_fails(tmp_path):
    (tmp_path / "taps.dat").write_text((CASES / "waveform_garbled.dat").read_text())
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures["dnl_lsb"] == 99


def test_no_file_fails(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures["dnl_lsb"] == 99


def test_nominal_run_prints_no_sample(tmp_path):
    write_taps(tmp_path / "taps.dat", [1e-9 + 250e-12 * k for k in range(17)])
    code, figures = run_post(tmp_path, seed="none")
    assert code == 0
    assert "sample" not in figures
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
