# ==============================================================================
# worst.py  Worst value over corners or samples
# ==============================================================================
import math
import numbers

SENSES = {
    "min": "a lower bound, so the least value is worst",
    "max": "an upper bound, so the greatest value is worst",
}


class WorstError(Exception):
    pass


def worst(values, sense):
    """Worst of VALUES under a min-bound or max-bound, as (value, where).

    VALUES maps where each value came from (a corner, a sample, a window)
    to the value, or is a sequence of (where, value) pairs. The first of
    equal values wins.
    """
    if sense not in SENSES:
        raise WorstError(f"sense '{sense}' unknown, use 'min' or 'max'")
    pairs = list(values.items() if hasattr(values, "items") else values)
    if not pairs:
        raise WorstError("no values to pick the worst from")
    for where, value in pairs:
        if not isinstance(value, numbers.Real) or isinstance(value, bool):
            raise WorstError(f"value at {where} is not a number: {value!r}")
        if math.isnan(value):
            raise WorstError(f"value at {where} is NaN")
    pick = min if sense == "min" else max
    where, value = pick(pairs, key=lambda pair: pair[1])
    return value, where
