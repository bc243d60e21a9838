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


def table(path, falling=None, high_missed=(), cycle=None, order=1):
    """A table whose VrefL decision quickens with bias, 1 uA of interleave current per 100 nA, and a slower
    decision at ss_hot than at tt_hot unless order is -1."""
    cycle = cycle or (lambda bound, bias: bias * 10)
    lines = [characterise.GENERATED, "biases:", f"  low: [{', '.join(f'{bias:g}' for bias in LOW)}]",
             f"  high: [{', '.join(f'{bias:g}' for bias in HIGH)}]", "cycle:"]
    for bound, levels in (("low", LOW), ("high", HIGH)):
        for bias in levels:
            lines += [f"  - bound: {bound}", f"    bias_a: {bias:g}", "    process: ff", "    temperature_c: 125",
                      "    vin_v: 1.8", f"    average_current_a: {cycle(bound, bias):g}"]
    lines.append("points:")
    for index, point in enumerate(POINTS):
        slower = 1.0 + 0.1 * (index if order == 1 else 1 - index)
        for bias in LOW:
            delay = (falling or (lambda bias: 1e-9 * 3e-7 / bias))(bias) * slower
            lines += entry("low", bias, point, delay)
        for bias in HIGH:
            lines += entry("high", bias, point, math.inf if (bias, point) in high_missed else 2e-9)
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
