import math

LOW = 0.7
HIGH = 1.4


class HandError(ValueError):
    pass


def ratio(measured, hand):
    """Measured over hand figure. A hand figure must be positive and finite and a measured one finite."""
    for name, value in (("hand", hand), ("measured", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise HandError(f"the {name} figure {value!r} is not a number")
    if not math.isfinite(hand) or hand <= 0:
        raise HandError(f"the hand figure {hand!r} is not positive and finite")
    if not math.isfinite(measured):
        raise HandError(f"the measured figure {measured!r} is not finite")
    return measured / hand


def agrees(measured, hand):
    """Whether a measured figure lies within the band around its hand figure. Garbled input does not agree.

    The edges are a factor of two apart and both lie outside the band, so that a measured figure halved or
    doubled from anywhere inside it falls outside.
    """
    try:
        found = ratio(measured, hand)
    except HandError:
        return False
    return LOW < found < HIGH


def check(measured, hand, what="figure"):
    """Raise HandError unless the measured figure agrees with its hand figure."""
    found = ratio(measured, hand)
    if not LOW < found < HIGH:
        raise HandError(f"{what}: measured {measured:.4g} over hand {hand:.4g} is {found:.3f}, "
                        f"outside {LOW} to {HIGH}")
    return found
