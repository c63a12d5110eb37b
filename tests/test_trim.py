import math

import pytest

from trim import TrimError, pick_code, trim, tune_vtune

TARGET = 24.15e9


def linear_table(f0):
    return lambda code, vtune: f0 * (1 - 0.016 * code) * (1 + 0.035 * (vtune - 0.6) / 1.2)


def between_codes(fraction):
    """f0 that puts the target this fraction of the way from code 3 to code 4 at vtune = 0.6."""
    return TARGET / ((1 - 0.016 * 3) * (1 - fraction) + (1 - 0.016 * 4) * fraction)


class Counter:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code, vtune):
        self.calls.append((code, vtune))
        return self.table(code, vtune)


# pick_code

@pytest.mark.parametrize("fraction, expected", [(0.3, 3), (0.7, 4)])
def test_pick_code_nearer_wins_on_either_side(fraction, expected):
    measure = Counter(linear_table(between_codes(fraction)))
    code, frequency = pick_code(measure, TARGET)
    assert code == expected
    assert frequency == measure.table(expected, 0.6)
    assert len(measure.calls) < 8
    assert len(set(measure.calls)) == len(measure.calls)


@pytest.mark.parametrize("target_code", range(8))
def test_pick_code_every_code(target_code):
    table = linear_table(25e9)
    measure = Counter(table)
    assert pick_code(measure, table(target_code, 0.6) * 1.001)[0] == target_code
    assert len(measure.calls) <= 6


def test_pick_code_not_falling_fails():
    f0 = between_codes(0.5)
    rising = lambda code, vtune: f0 * (1 + 0.016 * code)
    with pytest.raises(TrimError, match="does not fall"):
        pick_code(rising, TARGET)


def test_pick_code_one_step_out_of_order_fails():
    table = linear_table(between_codes(0.5))
    swapped = lambda code, vtune: table({3: 4, 4: 3}.get(code, code), vtune)
    with pytest.raises(TrimError, match="does not fall"):
        pick_code(swapped, TARGET)


@pytest.mark.parametrize("scale", [1.2, 0.8])
def test_pick_code_out_of_reach_fails(scale):
    with pytest.raises(TrimError, match="more than 3 %"):
        pick_code(linear_table(TARGET * scale), TARGET)


def test_pick_code_just_past_the_end_is_allowed():
    table = linear_table(TARGET / 1.02)
    assert pick_code(table, TARGET)[0] == 0


# tune_vtune

def test_tune_vtune_linear():
    measure = Counter(linear_table(between_codes(0.3)))
    vtune, frequency = tune_vtune(measure, 3, TARGET)
    assert abs(frequency - TARGET) <= 3e6
    assert 0.0 < vtune < 0.6
    assert len(measure.calls) <= 4


def test_tune_vtune_curved_varactor():
    # steep at low VTUNE and flat near the top, like a varactor
    f0 = 24.4e9
    table = lambda code, vtune: f0 * (1 - 0.016 * code) * (1 + 0.04 * math.sqrt(vtune / 1.2))
    measure = Counter(table)
    vtune, frequency = tune_vtune(measure, 1, TARGET, tolerance_hz=1e6)
    assert abs(frequency - TARGET) <= 1e6
    assert table(1, vtune) == frequency
    assert len(measure.calls) <= 8


def test_tune_vtune_outside_range_fails():
    with pytest.raises(TrimError, match="outside"):
        tune_vtune(linear_table(between_codes(0.3)), 0, TARGET)


def test_tune_vtune_gives_up_far_off():
    # a jump in the curve that no VTUNE lands near
    table = lambda code, vtune: TARGET * (0.99 if vtune < 0.5 else 1.01)
    with pytest.raises(TrimError, match="off the target"):
        tune_vtune(table, 3, TARGET, max_calls=6)


# trim

def test_trim_between_codes_3_and_4():
    measure = Counter(linear_table(between_codes(0.4)))
    code, vtune, frequency = trim(measure, TARGET)
    assert code == 3
    assert abs(frequency - TARGET) <= 3e6
    assert measure.table(code, vtune) == frequency
    assert len(set(measure.calls)) == len(measure.calls)


def test_trim_moves_to_neighbour():
    # narrow, one-sided tuning range, so the nearest code at 0.6 V cannot reach the target
    base = 24.6e9
    table = lambda code, vtune: base * (1 - 0.016 * code) * (1 + 0.015 * (vtune / 1.2) ** 2)
    target = 0.996 * table(3, 0.0)
    assert pick_code(table, target)[0] == 3
    code, vtune, frequency = trim(table, target)
    assert code == 4
    assert abs(frequency - target) <= 3e6


def test_trim_no_code_covers_fails():
    base = 24.6e9
    table = lambda code, vtune: base * (1 - 0.016 * code) * (1 + 0.004 * vtune / 1.2)
    target = (table(3, 1.2) + table(2, 0.0)) / 2
    with pytest.raises(TrimError, match="no band code covers"):
        trim(table, target)
