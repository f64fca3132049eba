import math

import numpy as np

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN_OFFSET = 273.15


def log_i0(x):
    x = np.asarray(x, dtype=float)
    if np.any(x < 0) or not np.all(np.isfinite(x)):
        raise ValueError("log_i0 needs finite arguments at or above zero")
    small = np.minimum(x, 600.0)
    large = np.maximum(x, 600.0)
    # np.i0 overflows near 700, so the asymptotic series takes over at 600
    asymptotic = large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large) + 9 / (128 * large ** 2))
    return np.where(x < 600.0, np.log(np.i0(small)), asymptotic)


def follower_shift(amplitude, vt):
    return vt * log_i0(np.asarray(amplitude, dtype=float) / vt)


def amplitude_from_shift(shift, vt):
    if not math.isfinite(shift) or shift <= 0:
        raise ValueError(f"detector shift {shift!r} V is not above zero, no amplitude can be read")
    low, high = 0.0, shift + 10 * vt
    while follower_shift(high, vt) < shift:
        high *= 2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if follower_shift(middle, vt) < shift:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def sink_term(reading, vref, vt):
    # both sinks are equal resistors, so the follower's current rises with its emitter as (VREF + R) / VREF
    ratio = 1 + np.asarray(reading, dtype=float) / vref
    if np.any(ratio <= 0):
        raise ValueError(f"reading {reading!r} V puts DET at or below ground")
    return vt * np.log(ratio)


def thermal_voltage(temp_c):
    kelvin = temp_c + KELVIN_OFFSET
    if kelvin <= 0:
        raise ValueError(f"{temp_c} C is no physical temperature")
    return BOLTZMANN_OVER_CHARGE * kelvin


def shape_reading(shift, vref, vt):
    """Solve R + VT ln(1 + R/VREF) = shift for R, which rises with the shift."""
    if not math.isfinite(shift):
        raise ValueError(f"follower shift {shift!r} V is not finite")
    low, high = -vref * (1 - 1e-12), max(shift, 0.0) + vt
    for _ in range(200):
        middle = 0.5 * (low + high)
        if middle + sink_term(middle, vref, vt) < shift:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
