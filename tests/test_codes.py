import pytest

from sectick.codes import (
    bin_centres, code_error, code_from_states, copy_states, leading_tap, predicted_code,
    state_from_bits, wrap,
)

IDEAL_TAPS = [500.0 * (k + 1) for k in range(8)]
IDEAL_COPIES = [62.5 * j for j in range(8)]


# timing to code

def test_leading_tap_picks_the_latest_rise():
    assert leading_tap(510.0, IDEAL_TAPS) == 0
    assert leading_tap(499.0, IDEAL_TAPS) == 7
    assert leading_tap(3990.0, IDEAL_TAPS) == 6


def test_predicted_code_known_answers():
    assert predicted_code(510.0, IDEAL_TAPS, IDEAL_COPIES) == 0
    assert predicted_code(630.0, IDEAL_TAPS, IDEAL_COPIES) == 2
    assert predicted_code(1000.0 + 260.0, IDEAL_TAPS, IDEAL_COPIES) == 12
    assert predicted_code(499.0, IDEAL_TAPS, IDEAL_COPIES) == 63


def test_doubled_spacing_moves_the_code():
    doubled = [125.0 * j for j in range(8)]
    assert predicted_code(630.0, IDEAL_TAPS, doubled) == 5


def test_copy_states_follow_the_taps():
    assert copy_states(1480.0, IDEAL_TAPS, IDEAL_COPIES) == [1, 2, 2, 2, 2, 2, 2, 2]


def test_code_from_states_counts_differing_copies():
    assert code_from_states([3, 3, 3, 4, 4, 4, 4, 4]) == 29
    with pytest.raises(ValueError):
        code_from_states([3, 3, 3])


def test_bin_centres_of_an_ideal_line():
    centres = bin_centres(IDEAL_TAPS, IDEAL_COPIES)
    assert len(centres) == 64
    for code in (0, 9, 37, 63):
        centre, width = centres[code]
        assert width == pytest.approx(62.5, abs=0.5)
        assert centre == pytest.approx((500.0 + (code + 0.5) * 62.5) % 4000.0, abs=0.5)


def test_bin_centres_of_a_short_line():
    # a 40 ps spacing leaves bin 0 as the cell minus the 280 ps span
    centres = bin_centres(IDEAL_TAPS, [40.0 * j for j in range(8)])
    assert centres[0][1] == pytest.approx(500.0 - 280.0, abs=0.5)
    assert centres[3][1] == pytest.approx(40.0, abs=0.5)


def test_bin_centres_refuse_a_dead_line():
    with pytest.raises(ValueError):
        bin_centres([0.0] * 8, IDEAL_COPIES)


# latch bits to a copy state

def test_state_from_bits():
    assert state_from_bits([1, 1, 1, 1, 0, 0, 0, 0]) == 3
    assert state_from_bits([1, 1, 0, 0, 0, 0, 1, 1]) == 1
    assert state_from_bits([1, 0, 1, 1, 0, 0, 0, 0]) is None
    with pytest.raises(ValueError):
        state_from_bits([1, 1, 2, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        state_from_bits([1, 1, 0])


# code error

def test_wrap():
    assert wrap(63) == -1
    assert wrap(-63) == 1
    assert wrap(32) == -32


def test_clean_run_has_no_error():
    result = code_error([0, 9, 18, 63], [0, 9, 18, 63])
    assert (result.worst_lsb, result.offset) == (0, 0)


def test_constant_offset_is_removed_with_its_sign():
    later = code_error([0, 10, 20, 63], [1, 11, 21, 0])
    earlier = code_error([1, 11, 21, 0], [0, 10, 20, 63])
    assert (later.worst_lsb, later.offset) == (0, 1)
    assert (earlier.worst_lsb, earlier.offset) == (0, -1)


def test_worst_error_known_answer():
    result = code_error([0, 10, 20, 30], [0, 10, 22, 30])
    assert result.worst_lsb == 1
    assert result.errors == [-1, -1, 1, -1]


def test_worst_does_not_depend_on_order():
    forward = code_error([5, 40, 41], [5, 40, 45])
    backward = code_error([41, 40, 5], [45, 40, 5])
    assert forward.worst_lsb == backward.worst_lsb == 2


@pytest.mark.parametrize("expected, measured", [
    ([], []),
    ([1, 2], [1]),
    ([1, 2], [1, 64]),
    ([1, 2], [1, -1]),
    ([1, 2], [1, "2"]),
    ([1, 2], [1, None]),
    ([1, 2], [1, True]),
    ([1.0, 2], [1, 2]),
])
def test_garbled_codes_fail(expected, measured):
    with pytest.raises(ValueError):
        code_error(expected, measured)
