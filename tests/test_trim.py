from pathlib import Path

import pytest

from model import trim

CASES = Path(__file__).parent / "cases"


def bits(text):
    return [int(char) for char in text]


def bank_cases():
    rows = []
    for line in (CASES / "trim_banks.txt").read_text().splitlines():
        if line and not line.startswith("#"):
            start, stop, expected = line.split()
            rows.append((bits(start), bits(stop), int(expected)))
    return rows


# DECODER
def test_decode_front_position():
    assert trim.decode(bits("1111110000000000")) == 5
    assert trim.decode(bits("0000000000111111")) == 15
    assert trim.decode(bits("1000000000011111")) == 0


def test_decode_tolerates_one_bubble():
    assert trim.decode(bits("1111110100000000")) == 5
    assert trim.decode(bits("1111111001000000")) == 6


@pytest.mark.parametrize("pattern", ["0000000000000000", "1111111111111111", "1110111000000000", "1111101100000000",
                                     "1110000011100000", "111111000000000", "11111100000000002"])
def test_decode_failure(pattern):
    with pytest.raises(trim.DecodeError):
        trim.decode([int(char) for char in pattern])


def test_pair_differences_from_cases():
    cases = bank_cases()
    assert len(cases) == 7
    for start, stop, expected in cases:
        assert trim.pair_difference(start, stop) == expected


def test_missing_bank_fails():
    with pytest.raises(trim.DecodeError):
        trim.pair_difference(bits("1111110000000000"), [])


# SIGNED RESULTS AND WRAP
def test_signed_result():
    assert trim.signed_result(3, 0) == 3
    assert trim.signed_result(4096 - 2, 1) == -2
    with pytest.raises(ValueError):
        trim.signed_result(4096, 0)
    with pytest.raises(ValueError):
        trim.signed_result(0, 1)


def test_wrap():
    assert trim.wrap(15) == -1
    assert trim.wrap(-15) == 1
    assert trim.wrap(7) == 7
    assert trim.wrap(-8) == -8


# FIRING PLAN
def test_phases_stratified_and_spread():
    phases = trim.stratified_phases(24, trim.FIRST_BURST_SEED)
    assert phases == sorted(phases)
    assert sorted(int(phase % 1 * 24) for phase in phases) == list(range(24))
    assert {int(phase) for phase in phases} == set(range(16))
    assert phases == trim.stratified_phases(24, trim.FIRST_BURST_SEED)


def test_phases_give_an_edge_between_hits_for_either_sign():
    phases = trim.stratified_phases(24, trim.FIRST_BURST_SEED)
    assert any(trim.edge_between(phase, 1.5) for phase in phases)
    assert any(trim.edge_between(phase, -1.5) for phase in phases)
    assert not trim.edge_between(4.0, 1.5)


# CODE CHOICE
def test_pick_code_sign_and_size():
    assert trim.pick_code(1.5) == 8 - 6
    assert trim.pick_code(-1.5) == 8 + 6
    assert trim.pick_code(0.1) == 8
    assert trim.pick_code(5.0) == 0
    assert trim.pick_code(-5.0) == 15


def test_estimate_unit():
    assert trim.estimate_unit(1.5, 8, -0.1, 2) == pytest.approx(1.6 / 6)
    assert trim.estimate_unit(1.5, 8, 1.5, 8) == trim.UNIT_LSB
    assert trim.estimate_unit(1.5, 8, 1.6, 2) == trim.UNIT_LSB


def test_final_code_moves_toward_zero_in_both_orders():
    assert trim.final_code(1.5, 2, 0.2) == 1
    assert trim.final_code(-1.5, 14, -0.2) == 15
    assert trim.final_code(1.5, 2, 0.05) == 2
    assert trim.final_code(-1.5, 14, 0.05) == 14


def test_worst_residual_in_both_orders():
    assert trim.worst_residual([0.1, -0.2]) == pytest.approx(0.2)
    assert trim.worst_residual([-0.2, 0.1]) == pytest.approx(0.2)
    assert trim.worst_residual([0.15, 0.05]) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        trim.worst_residual([])


def test_mean_offset_needs_results():
    assert trim.mean_offset([1, 2, 2, 1]) == 1.5
    with pytest.raises(ValueError):
        trim.mean_offset([])


# WHOLE PROCEDURE ON AN IDEAL CONVERTER
def ideal_fire(offset_lsb, unit_lsb):
    def fire(code, phases):
        pairs = []
        for phase in phases:
            stop = phase + offset_lsb + (code - trim.MID_CODE) * unit_lsb
            pairs.append((pattern(phase), pattern(stop)))
        return pairs
    return fire


def pattern(phase):
    front = int(phase // 1) % 16
    return [int((front - k) % 16 < 6) for k in range(16)]


@pytest.mark.parametrize("offset", [1.5, -1.5, 0.4, -0.9])
def test_trim_cancels_offset(offset):
    result = trim.trim(ideal_fire(offset, 0.26))
    residual = offset + (result["code"] - trim.MID_CODE) * 0.26
    assert abs(residual) <= 0.13 + 1 / 12
    assert abs(result["first_offset"] - offset) <= 1 / 24 + 1e-9


def test_trim_fails_without_results():
    with pytest.raises(ValueError):
        trim.trim(lambda code, phases: [])


def test_trim_fails_on_a_garbled_bank():
    def fire(code, phases):
        return [([1] * 16, [0] * 16) for _ in phases]
    with pytest.raises(trim.DecodeError):
        trim.trim(fire)
