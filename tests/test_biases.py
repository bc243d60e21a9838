import math

import pytest

from kealdosizer import characterise
from kealdosizer.sizing import biases

POINTS = [("tt", 125, 1.8), ("ss", 125, 1.2)]
LOW = (1e-7, 2e-7, 3e-7, 4e-7)
HIGH = (1e-7, 2e-7, 3e-7, 4e-7)


def entry(bound, bias, point, falling, rising=1e-9, resting=1e-6):
    process, temperature, vin = point
    lines = [f"  - bound: {bound}", f"    bias_a: {bias:g}", f"    corner: {process}", f"    process: {process}",
             f"    temperature_c: {temperature}", f"    vin_v: {vin}", f"    resting_current_a: {resting:g}"]
    for slope in (5, 20, 50):
        lines += [f"    falling_s_at_{slope}_mv_per_ns: {'.inf' if math.isinf(falling) else f'{falling:g}'}",
                  f"    rising_s_at_{slope}_mv_per_ns: {rising:g}"]
    return lines


def table(path, falling=None, high_missed=(), cycle=None, order=1, low=LOW, resting=lambda point: 1e-6):
    """A table whose VrefL decision quickens with bias, 1 uA of interleave current per 100 nA, and a slower
    decision at ss_hot than at tt_hot unless order, or order(bias) for each VrefL bias, is -1. The VrefL biases
    are listed as in low."""
    cycle = cycle or (lambda bound, bias: bias * 10)
    lines = [characterise.GENERATED, "biases:", f"  low: [{', '.join(f'{bias:g}' for bias in low)}]",
             f"  high: [{', '.join(f'{bias:g}' for bias in HIGH)}]", "cycle:"]
    for bound, levels in (("low", low), ("high", HIGH)):
        for bias in levels:
            lines += [f"  - bound: {bound}", f"    bias_a: {bias:g}", "    process: ff", "    temperature_c: 125",
                      "    vin_v: 1.8", f"    average_current_a: {cycle(bound, bias):g}"]
    lines.append("points:")
    for index, point in enumerate(POINTS):
        for bias in low:
            sign = order(bias) if callable(order) else order
            slower = 1.0 + 0.1 * (index if sign == 1 else 1 - index)
            delay = (falling or (lambda bias: 1e-9 * 3e-7 / bias))(bias) * slower
            lines += entry("low", bias, point, delay, resting=resting(point))
        for bias in HIGH:
            lines += entry("high", bias, point, math.inf if (bias, point) in high_missed else 2e-9,
                           resting=resting(point))
    # the interleave period's point, which the sizes are not judged at here
    for bias in low:
        lines += entry("low", bias, biases.PERIOD_POINT, 1e-9)
    for bias in HIGH:
        lines += entry("high", bias, biases.PERIOD_POINT, 1e-9)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("limit, chosen", [(18e-6 + 3e-6 + 1e-6, 3e-7), (18e-6 + 3e-6 + 1e-6 - 1e-9, 2e-7),
                                           (18e-6 + 4e-6 + 1e-6, 4e-7)])
def test_fastest_low_bias_that_fits(tmp_path, limit, chosen):
    # the parts not drawn take 18 uA, the VrefH pair at its least bias 1 uA, and each 100 nA of VrefL bias 1 uA
    found = biases.choose(table(tmp_path / "table.yaml"), POINTS, limit)
    assert found.low_a == chosen and found.high_a == 1e-7 and found.fits
    assert found.quiescent_a == pytest.approx(18e-6 + chosen * 10 + 1e-6)


def test_high_takes_its_least_bias_that_decides_everywhere(tmp_path):
    path = table(tmp_path / "table.yaml", high_missed=((1e-7, POINTS[1]),))
    found = biases.choose(path, POINTS, 30e-6)
    assert found.high_a == 2e-7 and found.high_current_a == pytest.approx(2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(tmp_path, order):
    found = biases.choose(table(tmp_path / "table.yaml", order=order), POINTS[::order], 30e-6)
    slow = POINTS[1] if order == 1 else POINTS[0]
    assert found.low_delay_point == slow and found.low_delay_s == pytest.approx(1e-9 * 3e-7 / 4e-7 * 1.1)


def test_nothing_fits_leaves_the_row_unmet_at_the_least_biases(tmp_path):
    found = biases.choose(table(tmp_path / "table.yaml"), POINTS, 19e-6)
    assert not found.fits and (found.low_a, found.high_a) == (1e-7, 1e-7)


# VrefL delays and interleave currents that do not follow the bias, and the least bias alone slower at tt_hot
UNORDERED_FALLING = {1e-7: 2e-9, 2e-7: 3e-9, 3e-7: 1e-9, 4e-7: 1.5e-9}
UNORDERED_CYCLE = {1e-7: 2e-6, 2e-7: 1e-6, 3e-7: 3e-6, 4e-7: 4e-6}


@pytest.mark.parametrize("low", [LOW, LOW[::-1]])
def test_nothing_fits_takes_the_least_bias_in_either_order(tmp_path, low):
    # the least bias is neither listed first, nor the slowest or fastest, nor the least current, nor the least point
    path = table(tmp_path / "table.yaml", falling=UNORDERED_FALLING.get, low=low,
                 cycle=lambda bound, bias: UNORDERED_CYCLE[bias] if bound == "low" else bias * 10,
                 order=lambda bias: -1 if bias == 1e-7 else 1)
    found = biases.choose(path, POINTS, 19e-6)
    assert not found.fits and (found.low_a, found.high_a) == (1e-7, 1e-7)
    assert found.low_current_a == pytest.approx(2e-6) and found.low_delay_point == POINTS[0]
    assert found.low_delay_s == pytest.approx(2e-9 * 1.1)
    assert found.quiescent_a == pytest.approx(18e-6 + 2e-6 + 1e-6)


def test_equal_delays_take_the_lower_bias(tmp_path):
    path = table(tmp_path / "table.yaml", falling=lambda bias: 1e-9)
    assert biases.choose(path, POINTS, 30e-6).low_a == 1e-7


def test_no_bias_decides_everywhere_fails(tmp_path):
    path = table(tmp_path / "table.yaml", high_missed={(bias, POINTS[0]) for bias in HIGH})
    with pytest.raises(biases.BiasError, match="high comparator decides at every point at none"):
        biases.choose(path, POINTS, 30e-6)


def test_point_missing_from_the_table_fails(tmp_path):
    with pytest.raises(biases.BiasError):
        biases.choose(table(tmp_path / "table.yaml"), POINTS + [("ff", -40, 1.2)], 30e-6)


@pytest.mark.parametrize("text", ["points: [\n", "biases: {low: [1e-7]}\npoints: []\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.yaml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError):
        biases.choose(path, POINTS, 30e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        biases.choose(tmp_path / "absent.yaml", POINTS, 30e-6)


@pytest.mark.parametrize("worst", POINTS)
def test_quiescent_row_at_the_worst_point_of_the_spec(tmp_path, worst):
    # 0.5 uA more resting current a pair at one point than at the other and at the interleave period's point
    found = biases.choose(table(tmp_path / "table.yaml", resting=lambda point: 1.5e-6 if point == worst else 1e-6),
                          POINTS, 40e-6)
    assert found.quiescent_point == worst
    assert found.quiescent_a == pytest.approx(18e-6 + found.low_a * 10 + found.high_a * 10 + 2 * 0.5e-6)


def test_quiescent_row_needs_the_interleave_period_point(tmp_path):
    path = table(tmp_path / "table.yaml")
    head, points = path.read_text().split("points:\n")
    entries = points.split("  - bound:")
    path.write_text(head + "points:\n" + "  - bound:".join(entry for entry in entries if "corner: ff" not in entry))
    with pytest.raises(characterise.CharacteriseError):
        biases.choose(path, POINTS, 40e-6)
