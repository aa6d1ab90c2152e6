# ==============================================================================
# test_calibration.py            known answers for the weight arithmetic
# ==============================================================================

import json
from pathlib import Path

import pytest

from madtdc.calibration import (
    DESIGN_WEIGHTS, GarbledCounts, Reading, balance, calibrate, combine, gain_offset,
    measure, residue_codes, scale, weights_from_residues, zero_count,
)

CASES = Path(__file__).parent / "cases"

LINE1 = True
LINE2 = False


def references(offset, counts_per_lsb, c0=0, repeats=1):
    first = [measure(1.0, offset, counts_per_lsb, c0)] * repeats
    second = [measure(2.0, offset, counts_per_lsb, c0)] * repeats
    return first, second


def residue_lsb(pair, offset, counts_per_lsb, c0=0):
    first, second = references(offset, counts_per_lsb, c0)
    c0_found = zero_count(first, second)
    gain, _ = gain_offset(combine(first[0], c0_found), combine(second[0], c0_found))
    return gain * combine(pair, c0_found)


# ------------------------------------------------------------------ leading line changes

def test_changed_lead_keeps_residue_sign():
    # C10 residue -1.20 LSB, offset +0.2 LSB, 16 counts a LSB
    pair = (Reading(LINE2, 16), Reading(LINE1, 22))
    assert pair == measure(-1.20, 0.2, 16)
    assert residue_lsb(pair, 0.2, 16) == pytest.approx(-1.1875, abs=1e-9)

    # the unsigned mean of the two counts reads the opposite sign
    unsigned = (pair[0].count + pair[1].count) / 2 / 16
    assert unsigned == pytest.approx(1.1875)


@pytest.mark.parametrize("residue, offset, leads", [
    (-1.2, 0.2, (LINE2, LINE1)),
    (-1.2, -0.2, (LINE2, LINE1)),
    (-0.7, 0.9, (LINE1, LINE1)),
    (-0.7, -0.9, (LINE2, LINE2)),
    (0.45, 1.35, (LINE1, LINE1)),
    (0.45, -1.35, (LINE2, LINE2)),
])
def test_negative_and_positive_residues_in_both_orders(residue, offset, leads):
    pair = measure(residue, offset, 20)
    assert (pair[0].line1_leads, pair[1].line1_leads) == leads
    assert residue_lsb(pair, offset, 20) == pytest.approx(residue, abs=1e-9)


def test_polarity_order_swaps_sign():
    pair = measure(-1.2, 0.2, 20)
    assert combine(pair) == -combine(pair[::-1])


# ------------------------------------------------------------------ ties

def test_first_polarity_tie():
    pair = measure(-0.5, 0.5, 16)
    assert [r.count for r in pair] == [0, 16]
    assert residue_lsb(pair, 0.5, 16) == pytest.approx(-0.5)


def test_second_polarity_tie():
    pair = measure(0.5, 0.5, 16)
    assert [r.count for r in pair] == [16, 0]
    assert residue_lsb(pair, 0.5, 16) == pytest.approx(0.5)


@pytest.mark.parametrize("lead", [LINE1, LINE2])
def test_tie_ignores_arbiter(lead):
    tied = Reading(lead, 3)
    assert combine((tied, Reading(LINE1, 19)), 3) == pytest.approx(-8)


def test_double_tie_reads_zero():
    pair = (Reading(LINE1, 0), Reading(LINE2, 0))
    assert combine(pair) == 0
    assert residue_lsb(pair, 0.0, 16) == 0


# ------------------------------------------------------------------ TDC zero count

@pytest.mark.parametrize("offset", [0.3, 0.5, 1.5, -0.3, -0.5, -1.5])
def test_zero_count_recovered(offset):
    first, second = references(offset, 20, c0=1)
    assert zero_count(first, second) == pytest.approx(1.0, abs=1e-12)
    gain, intercept = gain_offset(combine(first[0], 1), combine(second[0], 1))
    assert gain == pytest.approx(1 / 20)
    assert intercept == pytest.approx(0.0, abs=1e-12)


def test_zero_count_sign_with_offset_between_one_and_two_lsb():
    # 16 counts a LSB, c0 = 4, offset 1.5 LSB
    first = (Reading(LINE1, 44), Reading(LINE1, 12))
    second = (Reading(LINE1, 60), Reading(LINE2, 12))
    assert (first, second) == (measure(1, 1.5, 16, 4), measure(2, 1.5, 16, 4))

    plain = 2 * combine(first) - combine(second)
    assert plain == -4
    plain_gain, _ = gain_offset(combine(first, plain), combine(second, plain))
    assert plain_gain == pytest.approx(1 / 24)

    c0 = zero_count([first], [second])
    assert c0 == 4
    gain, _ = gain_offset(combine(first, c0), combine(second, c0))
    assert gain == pytest.approx(1 / 16)


@pytest.mark.parametrize("offset", [0.5, 1.5, 2.5, -0.5, -1.5, -2.5])
def test_gain_and_residue_with_zero_count(offset):
    first, second = references(offset, 16, c0=4)
    c0 = zero_count(first, second)
    gain, _ = gain_offset(combine(first[0], c0), combine(second[0], c0))
    assert gain == pytest.approx(1 / 16)
    pair = measure(-0.75, offset, 16, c0=4)
    assert gain * combine(pair, c0) == pytest.approx(-0.75)


def test_zero_count_skips_uninformative_repeats():
    informative = references(0.5, 16, c0=3)
    blind = references(2.5, 16, c0=3)
    c0 = zero_count(informative[0] + blind[0], informative[1] + blind[1])
    assert c0 == pytest.approx(3)


def denominator(pair1, pair2):
    return 2 * balance(pair1) - balance(pair2)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_count_with_denominator_two(order):
    # 16 counts a LSB, c0 = 4; the offset moves from 0.5 to 2.5 LSB before
    # the second 2 LSB reference, so the repeats have d = 1 and d = 2
    first = [measure(1, 0.5, 16, 4), measure(1, 0.5, 16, 4)][::order]
    second = [measure(2, 0.5, 16, 4), measure(2, 2.5, 16, 4)][::order]
    assert [denominator(*pairs) for pairs in zip(first, second)] == [1, 2][::order]

    # a wrong sign of d = 2 gives -2, a count of repeats in place of sum(|d|) 6
    assert zero_count(first, second) == pytest.approx(4, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_zero_count_with_denominator_three(order):
    # the second 2 LSB reference of one repeat read with both leads
    # inverted: n = 4 at d = 1, n = 76 at d = 3
    inverted = (Reading(LINE2, 44), Reading(LINE1, 28))
    first = [measure(1, 0.5, 16, 4)] * 2
    second = [measure(2, 0.5, 16, 4), inverted][::order]
    assert [denominator(*pairs) for pairs in zip(first, second)] == [1, 3][::order]

    # (4 + 76) / (1 + 3); a wrong sign of d = 3 gives -36, the mean of
    # n / d 14.67 and a count of repeats in place of sum(|d|) 40
    assert zero_count(first, second) == pytest.approx(20, abs=1e-12)


# ------------------------------------------------------------------ weights and scaling

def test_codes_match_controller_table():
    assert residue_codes() == [
        (), (0,), (1, 0), (2, 1), (3, 2, 1), (4, 3, 2), (5, 4, 3),
        (6, 5, 3, 2), (7, 6, 4, 2), (8, 7, 6, 4, 2), (9, 8, 7, 5, 1),
    ]


def test_zero_residues_give_design_weights():
    weights = weights_from_residues([0.0] * 10)
    assert weights == list(DESIGN_WEIGHTS)
    assert sum(scale(weights)) == pytest.approx(512)


def test_scaling_absorbs_low_bit_error():
    count = 1 / 16
    base = weights_from_residues([0.0] * 10)
    shifted = weights_from_residues([count] + [0.0] * 9)

    raw_shift = shifted[10] - base[10]
    assert raw_shift == pytest.approx(9.6, abs=0.1)

    scaled_shift = scale(shifted)[10] - scale(base)[10]
    assert abs(scaled_shift) < 0.05


# ------------------------------------------------------------------ whole calibration

def measure_converter(capacitors, offset, counts_per_lsb, c0, repeats=1):
    unit = capacitors[0]
    first, second = references(offset, counts_per_lsb, c0, repeats)
    residues = {}
    for bit, code in enumerate(residue_codes()):
        if bit == 0:
            continue
        step = (capacitors[bit] - sum(capacitors[j] for j in code)) / unit
        residues[bit] = [measure(step, offset, counts_per_lsb, c0)] * repeats
    return first, second, residues


def test_calibration_recovers_mismatched_weights():
    case = json.loads((CASES / "mismatched_array.json").read_text())
    capacitors = case["capacitors"]
    result = calibrate(*measure_converter(capacitors, case["offset_lsb"],
                                          case["counts_per_lsb"], case["zero_count"],
                                          repeats=2))
    assert result.zero_count == pytest.approx(case["zero_count"], abs=0.05)
    assert result.gain == pytest.approx(1 / case["counts_per_lsb"], rel=0.01)
    expected = scale(capacitors)
    for found, true in zip(result.scaled, expected):
        assert found == pytest.approx(true, abs=0.1)
    assert result.scaled[10] == pytest.approx(expected[10], abs=0.05)


def test_design_array_calibrates_to_design_weights():
    capacitors = [float(w) for w in DESIGN_WEIGHTS]
    result = calibrate(*measure_converter(capacitors, -0.35, 24, 2))
    assert result.weights == pytest.approx(capacitors, abs=1e-9)
    assert result.offset == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------ garbled records

def test_equal_references_fail():
    with pytest.raises(GarbledCounts):
        gain_offset(16, 16)


def test_inverted_references_fail():
    with pytest.raises(GarbledCounts):
        gain_offset(32, 16)


def test_one_sided_two_lsb_reference_fails():
    # C0 moved on one side only gives the 1 LSB step again
    first = [measure(1.0, 0.2, 16)]
    with pytest.raises(GarbledCounts):
        calibrate(first, first, measure_converter(list(DESIGN_WEIGHTS), 0.2, 16, 0)[2])


@pytest.mark.parametrize("bad", [
    Reading(LINE1, -1),
    Reading(LINE1, 256),
    Reading(LINE1, 40, overflow=True),
])
def test_bad_count_fails(bad):
    with pytest.raises(GarbledCounts):
        combine((bad, Reading(LINE2, 10)))
    with pytest.raises(GarbledCounts):
        combine((Reading(LINE2, 10), bad))


@pytest.mark.parametrize("pair", [
    (Reading(LINE1, 10),),
    (Reading(LINE1, 10), None),
    (None, Reading(LINE1, 10)),
    None,
])
def test_missing_polarity_fails(pair):
    with pytest.raises(GarbledCounts):
        combine(pair)


def test_aliased_count_fails():
    # a phase between T2/2 and T2 reads near 0 and raises ovf
    first, second, residues = measure_converter(list(DESIGN_WEIGHTS), 0.2, 16, 0)
    residues[10] = [(Reading(LINE1, 1, overflow=True), Reading(LINE1, 3))]
    with pytest.raises(GarbledCounts):
        calibrate(first, second, residues)


def test_missing_residue_fails():
    first, second, residues = measure_converter(list(DESIGN_WEIGHTS), 0.2, 16, 0)
    del residues[4]
    with pytest.raises(GarbledCounts):
        calibrate(first, second, residues)


def test_garbled_counts_is_a_value_error():
    assert issubclass(GarbledCounts, ValueError)
