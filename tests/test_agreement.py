# ==============================================================================
# test_agreement.py              ramp points and deck of the agreement bench
# ==============================================================================

import pytest

from madtdc import agreement
from madtdc.conversion import BenchError


def test_ramp_spans_both_signs_evenly():
    points = [agreement.ramp_input(step) for step in range(8)]
    assert points[0] == pytest.approx(-0.77) and points[7] == pytest.approx(0.77)
    assert all(b - a == pytest.approx(0.22) for a, b in zip(points, points[1:]))


@pytest.mark.parametrize("step", [-1, 8, 2.5, float("nan")])
def test_ramp_step_outside_the_ramp_fails(step):
    with pytest.raises(BenchError):
        agreement.ramp_input(step)


def test_deck_takes_the_input_and_absolute_includes():
    deck = agreement.conversion_deck(-0.33)
    assert ".param vid=-0.33\n" in deck
    assert ".include ../spice/" not in deck
    assert deck.count(".param vid=") == 1


def test_deck_without_its_input_parameter_fails(tmp_path, monkeypatch):
    deck = tmp_path / "conversion.sp"
    deck.write_text("* title\n.param tclk=125n\n")
    monkeypatch.setattr(agreement, "CONVERSION_DECK", deck)
    with pytest.raises(BenchError):
        agreement.conversion_deck(0.1)
