# ------------------------------------------------------------------------------
# worst.py    Worst-case picks over runs
# ------------------------------------------------------------------------------

import math


def worst_max(values):
    """Largest of the values; a missing or non-finite value makes the pick fail."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ValueError(f"unusable value {value!r}")
    return max(values)


def worst_min(values):
    return -worst_max(-value if value is not None else None for value in values)


def worst_abs(values):
    return worst_max(abs(value) if value is not None else None for value in values)
