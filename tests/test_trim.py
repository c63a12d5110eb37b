import math

import pytest

from trim import TrimError, band_step, cached, margin, pick_code, span, trim, tune_vtune

TARGET = 24.15e9
STEP = 0.016
RANGE = 0.04


def linear_table(f0, tuning=RANGE, sign=1):
    """Code 0 centred on f0, a 1.6 % step per code and the given fractional range over 0 to 1.2 V."""
    return lambda code, vtune: f0 * (1 - STEP * code) * (1 + sign * tuning * (vtune - 0.6) / 1.2)


def centred_between(fraction):
    """f0 that puts the target this fraction of the way from the centre of code 3 to that of code 4."""
    return TARGET / ((1 - STEP * 3) * (1 - fraction) + (1 - STEP * 4) * fraction)


class Counter:
    def __init__(self, table):
        self.table = table
        self.calls = []

    def __call__(self, code, vtune):
        self.calls.append((code, vtune))
        return self.table(code, vtune)


# margin

def test_margin_by_hand():
    # range 23.9 to 24.6 GHz: 150 MHz below the lower edge, 350 MHz above the upper one
    assert margin(23.9e9, 24.6e9, TARGET) == pytest.approx(150e6)
    assert margin(23.7e9, 24.3e9, TARGET) == pytest.approx(50e6)
    assert margin(24.1e9, 24.9e9, TARGET) == pytest.approx(-50e6)


def test_span_takes_either_sign_of_gain():
    rising, falling = linear_table(25e9), linear_table(25e9, sign=-1)
    assert span(rising, 2) == pytest.approx(span(falling, 2))
    low, high = span(falling, 2)
    assert high - low == pytest.approx(25e9 * (1 - STEP * 2) * RANGE)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), 0.0, -1e9])
def test_span_refuses_a_broken_run(value):
    with pytest.raises(TrimError, match="code 1 gave"):
        span(lambda code, vtune: value if vtune > 1 else 24e9, 1)


# pick_code

@pytest.mark.parametrize("fraction, expected", [(0.3, 3), (0.7, 4)])
@pytest.mark.parametrize("sign", [1, -1])
def test_pick_code_most_margin_on_either_side(fraction, expected, sign):
    table = linear_table(centred_between(fraction), sign=sign)
    measure = Counter(table)
    code, found = pick_code(measure, TARGET)
    assert code == expected
    assert found == pytest.approx(margin(*span(table, expected), TARGET))
    assert found > margin(*span(table, 7 - expected), TARGET)
    assert len(set(measure.calls)) <= 10


@pytest.mark.parametrize("target_code", range(8))
def test_pick_code_every_code(target_code):
    table = linear_table(25.5e9)
    measure = Counter(table)
    centre = sum(span(table, target_code)) / 2
    assert pick_code(measure, centre)[0] == target_code
    assert len(set(measure.calls)) <= 10


@pytest.mark.parametrize("first, count", [(0, 4), (1, 4), (2, 4), (3, 3), (4, 4), (5, 3), (6, 4)])
@pytest.mark.parametrize("step", [STEP, 1.3 * STEP])
def test_pick_code_measures_the_proof_and_at_most_one_code_more(first, count, step):
    # target a third of the way from the centre of code first to that of the next code
    def table(code, vtune):
        return 25.5e9 * (1 - step * code) * (1 + RANGE * (vtune - 0.6) / 1.2)

    upper, lower = (sum(span(table, code)) / 2 for code in (first, first + 1))
    measure = Counter(table)
    code, _ = pick_code(measure, upper + (lower - upper) / 3)
    assert code == first
    codes = {code for code, _ in measure.calls}
    assert {code for code in (first - 1, first, first + 1) if code >= 0} <= codes
    assert len(codes) == count
    assert len(measure.calls) == 2 * count


def test_pick_code_prefers_margin_to_the_nearest_code_at_mid_range():
    # The C-V step sits low, so the curve is flat above 0.6 V. Code 3 is nearest the target
    # at 0.6 V but reaches past the upper channel edge by 16 MHz only; code 2 has room.
    f0 = 25.5e9

    def table(code, vtune):
        return f0 * (1 - STEP * code) * (1 - 0.05 * math.exp(-vtune / 0.25))

    near = min(range(8), key=lambda code: abs(table(code, 0.6) - TARGET))
    assert near == 3
    assert 0 < margin(*span(table, 3), TARGET) < 20e6
    code, found = pick_code(table, TARGET)
    assert code == 2
    assert found == pytest.approx(423.8e6, rel=1e-3)


def test_pick_code_with_unequal_ranges():
    # code 3 tunes 8 %, code 4 only 3 %, centres equally far from the target
    def table(code, vtune):
        tuning = 0.08 if code == 3 else 0.03
        return linear_table(centred_between(0.5), tuning)(code, vtune)

    code, found = pick_code(table, TARGET)
    assert code == 3
    assert found == pytest.approx(margin(*span(table, 3), TARGET))
    assert found > margin(*span(table, 4), TARGET)


def test_pick_code_not_falling_fails():
    f0 = centred_between(0.5)
    rising = lambda code, vtune: f0 * (1 + STEP * code) * (1 + 0.04 * (vtune - 0.6) / 1.2)
    with pytest.raises(TrimError, match="does not fall"):
        pick_code(rising, TARGET)


def test_pick_code_one_step_out_of_order_fails():
    table = linear_table(centred_between(0.5))
    swapped = lambda code, vtune: table({3: 4, 4: 3}.get(code, code), vtune)
    with pytest.raises(TrimError, match="does not fall"):
        pick_code(swapped, TARGET)


@pytest.mark.parametrize("scale, where", [(0.85, "above code 0"), (1.2, "below code 7")])
def test_pick_code_out_of_reach_fails(scale, where):
    with pytest.raises(TrimError, match=where):
        pick_code(linear_table(TARGET * scale), TARGET)


# tune_vtune

def test_tune_vtune_linear():
    measure = Counter(linear_table(centred_between(0.3)))
    vtune, frequency = tune_vtune(measure, 3, TARGET)
    assert abs(frequency - TARGET) <= 3e6
    assert 0.0 < vtune < 0.6
    assert len(measure.calls) <= 4


def test_tune_vtune_falling_gain():
    measure = Counter(linear_table(centred_between(0.3), sign=-1))
    vtune, frequency = tune_vtune(measure, 3, TARGET)
    assert abs(frequency - TARGET) <= 3e6
    assert 0.6 < vtune < 1.2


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
        tune_vtune(linear_table(centred_between(0.3)), 0, TARGET)


def test_tune_vtune_gives_up_far_off():
    # a jump in the curve that no VTUNE lands near
    table = lambda code, vtune: TARGET * (0.99 if vtune < 0.5 else 1.01)
    with pytest.raises(TrimError, match="off the target"):
        tune_vtune(table, 3, TARGET, max_calls=6)


# trim

@pytest.mark.parametrize("sign", [1, -1])
def test_trim_lands_on_the_most_margin_code(sign):
    table = linear_table(centred_between(0.6), sign=sign)
    measure = Counter(table)
    code, vtune, frequency = trim(measure, TARGET)
    assert code == 4
    assert abs(frequency - TARGET) <= 3e6
    assert table(code, vtune) == frequency
    assert len(set(measure.calls)) == len(measure.calls)
    assert len(measure.calls) <= 16


def test_trim_reuses_the_ends_of_the_chosen_code():
    measure = Counter(linear_table(centred_between(0.3)))
    code, _, _ = trim(measure, TARGET)
    assert measure.calls.count((code, 0.0)) == 1
    assert measure.calls.count((code, 1.2)) == 1


def test_trim_gap_between_codes_fails():
    # 1 % of tuning against a 1.6 % step leaves the target between two codes
    table = linear_table(centred_between(0.5), tuning=0.01)
    with pytest.raises(TrimError, match="outside"):
        trim(table, TARGET)


# band step

@pytest.mark.parametrize("code", [1, 3, 7])
def test_band_step_to_the_code_below(code):
    table = linear_table(25e9)
    # the middle of code k sits at 25 GHz times (1 - 0.016 k)
    assert band_step(table, code) == pytest.approx(25e9 * STEP, rel=1e-9)


def test_band_step_of_code_zero_looks_up():
    def uneven(code, vtune):
        return {0: 25.0e9, 1: 24.6e9, 2: 24.3e9}[code] + 0.1e9 * vtune
    assert band_step(uneven, 0) == pytest.approx(0.4e9)
    assert band_step(uneven, 1) == pytest.approx(0.4e9)
    assert band_step(uneven, 2) == pytest.approx(0.3e9)


def test_band_step_reuses_the_cache():
    counter = Counter(linear_table(25e9))
    measure = cached(counter)
    pick_code(measure, TARGET)
    before = len(counter.calls)
    code, _ = pick_code(measure, TARGET)
    band_step(measure, code)
    assert len(counter.calls) == before


def test_band_step_refuses_equal_codes_and_a_lone_code():
    with pytest.raises(TrimError, match="same range"):
        band_step(lambda code, vtune: 24e9 + 1e8 * vtune, 2)
    with pytest.raises(TrimError, match="no neighbour"):
        band_step(linear_table(25e9), 0, codes=1)
