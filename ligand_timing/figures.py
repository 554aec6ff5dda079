# ---------------------------------------------------------------------------
# figures.py   Strict reading of printed figures
# ---------------------------------------------------------------------------
import math


def number(text, what, error=ValueError):
    """A finite float, or the given error naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{what}: '{text}' is not finite")
    return value
