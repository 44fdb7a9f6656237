"""Model card evaluation"""

import math

import pytest

from gravel.card import Card, CardError

RESISTOR = "sky130_fd_pr__res_xhigh_po"
# models_global.spice: sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02
BODY_MISMATCH = 4.64e-2


@pytest.fixture(scope="module")
def card():
    return Card("models_resistors.spice", RESISTOR, "tt_mm")


@pytest.mark.parametrize("draw, agauss, gauss", [(0, 2.0, 2.0), (1, 2.1, 2.2), (-1, 1.9, 1.8)])
def test_draw_moves_absolute_and_relative_spreads(card, draw, agauss, gauss):
    print(f"draw {draw}: agauss(2, 0.3, 3) = {card.evaluate('agauss(2, 0.3, 3)', draw=draw):g}, "
          f"gauss(2, 0.3, 3) = {card.evaluate('gauss(2, 0.3, 3)', draw=draw):g}")
    assert card.evaluate("agauss(2, 0.3, 3)", draw=draw) == pytest.approx(agauss, rel=1e-12)
    assert card.evaluate("gauss(2, 0.3, 3)", draw=draw) == pytest.approx(gauss, rel=1e-12)


def test_body_step_matches_hand_calculation(card):
    size = dict(w=1.41, l=3.01, mult=1)
    step = card.value("rbody", draw=1, **size) / card.value("rbody", **size) - 1
    hand = BODY_MISMATCH / math.sqrt(1.41 * 3.01)
    print(f"rbody step at one sigma: card {step:.6f}, hand {hand:.6f}")
    assert step == pytest.approx(hand, rel=1e-9)
    # the switch of a corner section turns the draw off
    corner = Card("models_resistors.spice", RESISTOR, "tt")
    assert corner.value("rbody", draw=1, **size) == corner.value("rbody", **size)


@pytest.mark.parametrize("text", ["agauss(2, 0.3", "2 +* 3", "nosuchparam * 2", "unknownfn(2)", "1 / (w - 1)",
                                  "log(-1)", "sqrt(1, 2)", "1e999"])
def test_garbled_expression_is_refused(card, text):
    with pytest.raises(CardError):
        card.evaluate(text, w=1)


def test_unknown_block_and_section_are_refused():
    with pytest.raises(CardError):
        Card("models_resistors.spice", "sky130_fd_pr__res_nothing", "tt")
    with pytest.raises(ValueError):
        Card("models_resistors.spice", RESISTOR, "nokit_corner")
