"""Worst of several values of one figure."""

import math


def worst(values, higher_is_better=True, name="figure"):
    """Lowest value when higher is better (SNDR, say), otherwise the highest."""
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if not numbers:
        raise ValueError(f"{name}: no values to compare")
    if any(math.isnan(number) for number in numbers):
        raise ValueError(f"{name}: a value is NaN")
    return min(numbers) if higher_is_better else max(numbers)
