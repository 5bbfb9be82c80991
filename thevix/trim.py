"""Trim range, coverage and step figures from oscillator frequencies and DAC currents."""

import math


class TrimError(ValueError):
    pass


def _positive(values, what):
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise TrimError(f"{what} must be positive and finite")


def range_down_pct(f_low, f_middle):
    _positive((f_low, f_middle), "frequencies")
    return 100.0 * (1.0 - f_low / f_middle)


def range_up_pct(f_high, f_middle):
    _positive((f_high, f_middle), "frequencies")
    return 100.0 * (f_high / f_middle - 1.0)


def cover_margin_pct(f_low, f_high, target):
    """Reach past the target at both ends of the code range; the smaller of the two."""
    _positive((f_low, f_high, target), "frequencies")
    return 100.0 * min(f_high / target - 1.0, 1.0 - f_low / target)


def slope(f_low, f_high, i_low, i_high):
    """d ln f / d ln I between the two ends of the code range."""
    _positive((f_low, f_high, i_low, i_high), "frequencies and currents")
    if i_high == i_low:
        raise TrimError("the end currents are equal")
    return math.log(f_high / f_low) / math.log(i_high / i_low)


def steps_pct(currents, slope_value):
    """Frequency step from each code to the next, in percent."""
    if len(currents) != 64:
        raise TrimError(f"expected 64 currents, got {len(currents)}")
    _positive(currents, "currents")
    return [100.0 * ((currents[code + 1] / currents[code]) ** slope_value - 1.0) for code in range(63)]


def error_bound_pct(steps):
    """Largest trimmed-frequency error that the largest step leaves when the nearer of two codes is kept."""
    steps = list(steps)
    if not steps:
        raise TrimError("no steps")
    if any(not math.isfinite(step) for step in steps):
        raise TrimError("steps must be finite")
    largest = max(steps)
    if largest <= 0:
        raise TrimError("no step rises, so no code brackets the target")
    # worst with the target at the geometric middle of the step
    return 100.0 * (math.sqrt(1.0 + largest / 100.0) - 1.0)


def reach_pct(frequency, target, code):
    """How far an end code reaches past the target in its own direction: above it at code 63, below it at code 0."""
    _positive((frequency, target), "frequencies")
    if code == 63:
        return 100.0 * (frequency / target - 1.0)
    if code == 0:
        return 100.0 * (1.0 - frequency / target)
    raise TrimError(f"code {code} is no end of the trim range")
