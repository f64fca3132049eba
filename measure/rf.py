import numpy as np


def db20(value):
    return 20.0 * np.log10(np.abs(value))


def delta(s11, s12, s21, s22):
    return s11 * s22 - s12 * s21


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta(s11, s12, s21, s22)) ** 2
    denominator = 2 * np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError("k is undefined where S12 S21 is zero")
    return numerator / denominator


def b1(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    return 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(delta(s11, s12, s21, s22)) ** 2


def _check_band(frequency, low, high):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through at least two points")
    if low > high:
        raise ValueError(f"band {low:g} to {high:g} Hz is reversed")

    # allow for rounding in the sweep end points
    slack = 1e-9 * frequency[-1]
    if low < frequency[0] - slack or high > frequency[-1] + slack:
        raise ValueError(f"band {low:g} to {high:g} Hz is outside the data "
                         f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return frequency, slack


def db_at(frequency, value, at):
    """Magnitude in dB at one frequency, linear in dB between the points either side."""
    frequency, _ = _check_band(frequency, at, at)
    return float(np.interp(at, frequency, db20(value)))


def max_db(frequency, value, low, high):
    frequency, slack = _check_band(frequency, low, high)
    level = db20(value)
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    candidates = [np.interp(low, frequency, level), np.interp(high, frequency, level)]
    candidates.extend(level[inside])
    return float(max(candidates))


def largest_step(frequency, low, high):
    """Widest gap between neighbouring points across the band, the points that bracket its ends included."""
    frequency, slack = _check_band(frequency, low, high)
    first = int(np.searchsorted(frequency, low + slack, side="right")) - 1
    last = int(np.searchsorted(frequency, high - slack, side="left"))
    if last <= first:
        raise ValueError(f"band {low:g} to {high:g} Hz holds no gap between points")
    return float(np.diff(frequency[first:last + 1]).max())


def stability(frequency, s11, s12, s21, s22, low, high):
    """Least Rollett k and least B1 over the points from low to high."""
    frequency, slack = _check_band(frequency, low, high)
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    if not np.any(inside):
        raise ValueError(f"no point from {low:g} to {high:g} Hz")

    terms = [np.asarray(s)[inside] for s in (s11, s12, s21, s22)]
    k = rollett_k(*terms)
    b = b1(*terms)
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(b))):
        raise ValueError("k or B1 is not finite")
    return float(k.min()), float(b.min())
