import math
from dataclasses import dataclass

from .. import characterise

# quiescent budget of the parts not drawn yet (Architecture of dldo10m, section "Budgets"): clocked comparator,
# logic, fine pump, ladder and bias, detector, leakage, the parked bleeder and the margin
UNDRAWN_QUIESCENT_A = 18e-6
DECISION_SLOPE_V_PER_S = 20e6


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


def choose(table, points, quiescent_max_a, undrawn_a=UNDRAWN_QUIESCENT_A):
    """Both comparator biases against the quiescent row.

    The VrefH pair takes its least bias that decides at every point, since only recovery and the opposite-bound
    margin see its delay. The VrefL pair then takes the bias of the fastest falling decision at 20 mV/ns over the
    points whose current, averaged over an interleave period at ff_hot and VIN 1.8 V, fits the row with it. Where
    no pair fits, both take their least bias and the row is left unmet.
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
        quiescent = current + high_current + undrawn_a
        candidates.append((quiescent <= quiescent_max_a, -delay, -bias, bias, current, delay, point, quiescent))
    fitting = [entry for entry in candidates if entry[0]]
    if fitting:
        chosen = max(fitting)
    else:
        chosen = min(candidates, key=lambda entry: entry[3])
    fits, _, _, bias, current, delay, point, quiescent = chosen
    return Biases(bias, high_bias, current, high_current, delay, point, quiescent, fits)
