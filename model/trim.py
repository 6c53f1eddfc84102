"""Start-stop offset trim: firing plan, front decoder and code choice."""

import random

LSB_PS = 250.0
BINS = 16
CODE_BITS = 12
MID_CODE = 8
MAX_CODE = 15
UNIT_PS = 67.0
UNIT_LSB = UNIT_PS / LSB_PS
FIRST_BURST = 24
SECOND_BURST = 12
FIRST_BURST_SEED = "trim first burst"
SECOND_BURST_SEED = "trim second burst"


class DecodeError(ValueError):
    pass


def stratified_phases(count, seed):
    """Hit phases in LSB after a reference edge, one in each 1/count of an LSB, spread over the bins.

    The phases come back in rising order. Pairs are fired one at a time, each after VALID of the
    pair before has fallen, because a channel ignores edges for 3 to 4 reference cycles after an
    accepted one.
    """
    if count < 2:
        raise ValueError("a burst needs at least two pairs")
    generator = random.Random(seed)
    strata = list(range(count))
    generator.shuffle(strata)
    if count < BINS:
        bins = generator.sample(range(BINS), count)
    else:
        bins = list(range(BINS)) + generator.sample(range(BINS), count - BINS)
    generator.shuffle(bins)
    phases = [bin_ + (stratum + generator.random()) / count for bin_, stratum in zip(bins, strata)]
    return sorted(phases)


def edge_between(start_phase, offset):
    """True when a reference edge falls between a START at start_phase and its STOP offset LSB away."""
    stop_phase = start_phase + offset
    return stop_phase < 0 or stop_phase >= BINS


def decode(bits):
    """Position of the rising front in the 16 sampled taps, by the logic's rule.

    The front is a 1 after a 1 and before a 0 (circularly), which tolerates one bubble
    on either side of it.
    """
    if len(bits) != BINS or any(bit not in (0, 1) for bit in bits):
        raise DecodeError(f"expected {BINS} sampled bits, got {bits!r}")
    fronts = [k for k in range(BINS) if bits[k - 1] == 1 and bits[k] == 1 and bits[(k + 1) % BINS] == 0]
    if len(fronts) != 1:
        raise DecodeError(f"{len(fronts)} fronts in {bits!r}")
    return fronts[0]


def wrap(difference):
    """Code difference wrapped to -8..+7 LSB."""
    return (difference + BINS // 2) % BINS - BINS // 2


def pair_difference(start_bits, stop_bits):
    return wrap(decode(stop_bits) - decode(start_bits))


def signed_result(word, negative):
    """The logic's result as a signed count: NEG = 1 marks a two's complement magnitude in 12 bits."""
    if not 0 <= word < 1 << CODE_BITS or negative not in (0, 1):
        raise ValueError(f"bad result word {word!r} with NEG {negative!r}")
    if not negative:
        return word
    if word == 0:
        raise ValueError("NEG set on a zero result")
    return word - (1 << CODE_BITS)


def mean_offset(differences):
    if not differences:
        raise ValueError("no pair results")
    return sum(differences) / len(differences)


def pick_code(offset_lsb, unit_lsb=UNIT_LSB, current=MID_CODE):
    """Code that cancels offset_lsb, measured at code current; STOP late gives a smaller code."""
    if unit_lsb <= 0:
        raise ValueError("the trim unit must be positive")
    return min(MAX_CODE, max(0, current - round(offset_lsb / unit_lsb)))


def estimate_unit(first_offset, first_code, second_offset, second_code):
    """Trim unit in LSB from the two bursts, or the nominal unit when the codes give no lever."""
    if first_code == second_code:
        return UNIT_LSB
    unit = (second_offset - first_offset) / (second_code - first_code)
    # A noisy estimate can land far off or flip sign; the nominal unit is then the better guess.
    if not 0.5 * UNIT_LSB <= unit <= 2.0 * UNIT_LSB:
        return UNIT_LSB
    return unit


def final_code(first_offset, picked, second_offset):
    """The picked code or a neighbour, whichever the second burst predicts closest to zero."""
    unit = estimate_unit(first_offset, MID_CODE, second_offset, picked)
    candidates = [code for code in (picked - 1, picked, picked + 1) if 0 <= code <= MAX_CODE]
    return min(candidates, key=lambda code: (abs(second_offset + (code - picked) * unit), code != picked))


def trim(fire, first_count=FIRST_BURST, second_count=SECOND_BURST):
    """Run the procedure. fire(code, phases) returns one (start_bits, stop_bits) per phase."""
    first_phases = stratified_phases(first_count, FIRST_BURST_SEED)
    first = [pair_difference(*pair) for pair in fire(MID_CODE, first_phases)]
    first_offset = mean_offset(first)
    picked = pick_code(first_offset)

    second_phases = stratified_phases(second_count, SECOND_BURST_SEED)
    second = [pair_difference(*pair) for pair in fire(picked, second_phases)]
    second_offset = mean_offset(second)
    return {
        "first_offset": first_offset,
        "picked": picked,
        "second_offset": second_offset,
        "code": final_code(first_offset, picked, second_offset),
    }


def worst_residual(residuals):
    """Largest magnitude of the offsets left after trim, in LSB."""
    if not residuals:
        raise ValueError("no residuals")
    return max(abs(residual) for residual in residuals)
