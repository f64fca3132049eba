import math
from dataclasses import dataclass

import numpy as np

from model.driver import dbm_to_wave
from model.follower import follower_shift, shape_reading


@dataclass(frozen=True)
class Detector:
    """The envelope detector as its follower's equation, scaled and offset.

    R = offset + S,   S + VT ln(1 + S / VREF) = VT ln I0(k A_c / VT),   A_c = m A_out

    R is V(DET) - V(REF), A_c the collector's amplitude and A_out the output's.
    The follower holds its base's peak less VT ln I0, and its emitter current
    rises into the resistive sink as (VREF + S) / VREF. The floor is the rms noise
    of R over the read band from .noise, because ngspice's devices make no noise
    in transient.
    """

    slope: float      # share k of the collector's amplitude that reaches the follower's base
    offset: float     # reading at zero drive, volts
    match: float      # collector amplitude m per volt at RFOUT
    floor: float      # rms noise of the reading, volts
    vt: float         # thermal voltage at the corner, volts
    vref: float       # V(REF), the sink's voltage at zero drive

    def __post_init__(self):
        for name in ("slope", "offset", "match", "floor", "vt", "vref"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"detector {name} is not finite")
        if min(self.slope, self.match, self.vt, self.vref) <= 0 or self.floor < 0:
            raise ValueError("slope, match, VT and VREF must be positive and the floor at least zero")

    def from_collector(self, amplitude):
        shifts = follower_shift(self.slope * np.asarray(amplitude, dtype=float), self.vt)
        shape = [shape_reading(float(shift), self.vref, self.vt) for shift in np.ravel(shifts)]
        return self.offset + np.reshape(shape, np.shape(shifts))

    def reading(self, pout_dbm):
        return self.from_collector(self.match * dbm_to_wave(pout_dbm))

    def floor_db(self, pout_dbm):
        """The floor as a power error at one output level: 20 log(1 + floor / (R - offset))."""
        signal = self.reading(pout_dbm) - self.offset
        return 20 * np.log10(1 + self.floor / signal)


def fit_slope(amplitude, reading, vt, vref, low=0.05, high=2.0):
    """Slope k and offset by least squares, golden-section on k with the offset as the mean residual."""
    amplitude = np.asarray(amplitude, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != reading.shape or amplitude.size < 3:
        raise ValueError("the detector fit needs at least three levels with one reading each")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(reading))) or np.any(amplitude <= 0):
        raise ValueError("detector levels must be positive and readings finite")

    def residual(slope):
        shape = Detector(slope, 0.0, 1.0, 0.0, vt, vref).from_collector(amplitude)
        offset = float(np.mean(reading - shape))
        return float(np.sum((reading - shape - offset) ** 2)), offset

    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    for _ in range(80):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if residual(c)[0] < residual(d)[0]:
            b = d
        else:
            a = c
    slope = 0.5 * (a + b)
    if not (low * 1.01 < slope < high * 0.99):
        raise ValueError(f"the detector's slope {slope:.3g} sits at the edge of its search")
    return slope, residual(slope)[1]
