import math
from dataclasses import dataclass

from .. import characterise

# quiescent budget of the parts not drawn yet (Architecture of dldo10m, section "Budgets"): clocked comparator,
# logic, fine pump, ladder and bias, detector, leakage, the parked bleeder and the margin
UNDRAWN_QUIESCENT_A = 18e-6
DECISION_SLOPE_V_PER_S = 20e6
# the point at which make characterise measures a pair's current over an interleave period
PERIOD_POINT = ("ff", 125, 1.8)


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Biases:
    low_a: float
    high_a: float
    low_current_a: float
    high_current_a: float
    low_delay_s: float
    low_delay_point: tuple
    quiescent_a: float
    quiescent_point: tuple
    fits: bool


def deciding(table, bound, points):
    """The biases of a bound at which it decides both edges at every slope at every point."""
    found = []
    for bias in characterise.biases(table, bound):
        try:
            figures = [characterise.measured(*point, slope, table, bound, bias)
                       for point in points for slope in characterise.SLOPES]
        except characterise.CharacteriseError:
            continue
        if all(math.isfinite(figure.delay_s) for figure in figures):
            found.append(bias)
    return found


def worst_falling(table, bias, points):
    """The VrefL comparator's slowest decision of a falling VOUT at 20 mV/ns over the points, and its point."""
    return max((characterise.measured(*point, DECISION_SLOPE_V_PER_S, table, "low", bias).falling_s, tuple(point))
               for point in points)


def pair_current(table, bound, bias, point):
    """A pair's current at a point: its resting current there plus what an interleave period adds to the resting
    current at PERIOD_POINT, where the hand-overs and auto-zero are measured."""
    here = characterise.measured(*point, DECISION_SLOPE_V_PER_S, table, bound, bias)
    measured = characterise.measured(*PERIOD_POINT, DECISION_SLOPE_V_PER_S, table, bound, bias)
    return here.resting_current_a + characterise.cycle_current(table, bound, bias) - measured.resting_current_a


def quiescent(table, points, low_bias, high_bias, undrawn_a=UNDRAWN_QUIESCENT_A):
    """Both pairs and the parts not drawn yet at the worst of the points, with that point."""
    found = [(undrawn_a + pair_current(table, "low", low_bias, point) + pair_current(table, "high", high_bias, point),
              tuple(point)) for point in points]
    return max(found, key=lambda entry: entry[0])


def choose(table, points, quiescent_max_a, undrawn_a=UNDRAWN_QUIESCENT_A):
    """Both comparator biases against the quiescent row.

    The VrefH pair takes its least bias that decides at every point, since only recovery and the opposite-bound
    margin see its delay. The VrefL pair then takes the bias of the fastest falling decision at 20 mV/ns over the
    points whose current fits the row with it at the worst of the points. Where no pair fits, both take their
    least bias and the row is left unmet.
    """
    points = [tuple(point) for point in points]
    low, high = deciding(table, "low", points), deciding(table, "high", points)
    if not low or not high:
        bound = "low" if not low else "high"
        raise BiasError(f"{table}: the {bound} comparator decides at every point at none of its biases")
    high_bias = min(high)
    high_current = characterise.cycle_current(table, "high", high_bias)
    candidates = []
    for bias in low:
        current = characterise.cycle_current(table, "low", bias)
        delay, point = worst_falling(table, bias, points)
        total, where = quiescent(table, points, bias, high_bias, undrawn_a)
        candidates.append((total <= quiescent_max_a, -delay, -bias, bias, current, delay, point, total, where))
    fitting = [entry for entry in candidates if entry[0]]
    if fitting:
        chosen = max(fitting)
    else:
        chosen = min(candidates, key=lambda entry: entry[3])
    fits, _, _, bias, current, delay, point, total, where = chosen
    return Biases(bias, high_bias, current, high_current, delay, point, total, where, fits)
