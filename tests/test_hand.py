import math

import pytest

from kealdosizer import hand

FIGURE = 3.0e-9


@pytest.mark.parametrize("ratio", [0.71, 1.0, 1.39])
def test_halved_or_doubled_figures_fail(ratio):
    measured = ratio * FIGURE
    assert hand.agrees(measured, FIGURE)
    assert hand.check(measured, FIGURE) == pytest.approx(ratio)
    for factor in (0.5, 2.0):
        assert not hand.agrees(factor * measured, FIGURE)
        with pytest.raises(hand.HandError, match="outside 0.7 to 1.4"):
            hand.check(factor * measured, FIGURE)


@pytest.mark.parametrize("ratio, inside", [
    (0.701, True), (0.699, False), (0.7, False),
    (1.399, True), (1.401, False), (1.4, False),
])
def test_band_edges(ratio, inside):
    assert hand.agrees(ratio * FIGURE, FIGURE) is inside
    if inside:
        hand.check(ratio * FIGURE, FIGURE)
    else:
        with pytest.raises(hand.HandError):
            hand.check(ratio * FIGURE, FIGURE)


def test_a_figure_at_an_edge_fails_when_halved_or_doubled():
    assert not hand.agrees(0.5 * 1.4 * FIGURE, FIGURE)
    assert not hand.agrees(2 * 0.7 * FIGURE, FIGURE)


@pytest.mark.parametrize("measured, figure, match", [
    (FIGURE, math.nan, "hand figure nan is not positive"),
    (FIGURE, math.inf, "hand figure inf is not positive"),
    (FIGURE, 0.0, "hand figure 0.0 is not positive"),
    (-FIGURE, -FIGURE, "hand figure .* is not positive"),
    (math.nan, FIGURE, "measured figure nan is not finite"),
    (math.inf, FIGURE, "measured figure inf is not finite"),
    (-math.inf, FIGURE, "measured figure -inf is not finite"),
    (None, FIGURE, "measured figure None is not a number"),
    (FIGURE, "3e-9", "hand figure '3e-9' is not a number"),
    (True, 1, "measured figure True is not a number"),
])
def test_garbled_figures_fail(measured, figure, match):
    assert not hand.agrees(measured, figure)
    with pytest.raises(hand.HandError, match=match):
        hand.check(measured, figure)


def test_a_negative_measured_figure_fails():
    assert not hand.agrees(-FIGURE, FIGURE)
    with pytest.raises(hand.HandError, match="outside"):
        hand.check(-FIGURE, FIGURE)
