import json
import math
import pathlib

import numpy as np

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN_OFFSET = 273.15
LAW_FILE = pathlib.Path(__file__).with_name("detector_law.json")
GENERATE_COMMAND = "python3 -m measure.law_generate --generate"
CONSTANTS = ("tap_divider", "tap_match", "offset_v", "vref_v", "temp_ref_c", "dvref_dt_v_per_k", "rload_ohm")
TYPICAL_TEMP_C = 27.0
TEMP_SWEEP_C = (-40.0, 125.0)
ANCHOR_DBM = 0.0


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


def dbm_to_amplitude(power_dbm, rload_ohm):
    return np.sqrt(2 * rload_ohm * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def amplitude_to_dbm(amplitude, rload_ohm):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * rload_ohm) / 1e-3)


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


class Law:
    def __init__(self, constants):
        missing = [name for name in CONSTANTS if name not in constants]
        if missing:
            raise ValueError(f"detector law lacks {', '.join(missing)}")
        values = {}
        for name in CONSTANTS:
            value = constants[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"detector law constant {name} = {value!r} is not a finite number")
            values[name] = float(value)
        for name in ("tap_divider", "tap_match", "vref_v", "rload_ohm"):
            if values[name] <= 0:
                raise ValueError(f"detector law constant {name} must be positive")
        if values["tap_divider"] >= 1:
            raise ValueError("a capacitive tap divides: tap_divider must lie below 1")
        if values["dvref_dt_v_per_k"] >= 0:
            raise ValueError("REF must fall with temperature (dvref_dt_v_per_k below zero)")
        self.__dict__.update(values)

    @classmethod
    def load(cls, path=LAW_FILE):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; make it with {GENERATE_COMMAND}")
        try:
            constants = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        if not isinstance(constants, dict) or "generated" not in constants:
            raise ValueError(f"{path} does not say how it was generated")
        return cls(constants)

    @property
    def tap_ratio(self):
        return self.tap_divider * self.tap_match

    def temperature_c(self, vref):
        return self.temp_ref_c + (vref - self.vref_v) / self.dvref_dt_v_per_k

    def thermal_voltage(self, vref):
        return thermal_voltage(self.temperature_c(vref))

    def tap_amplitude(self, power_dbm):
        return self.tap_ratio * dbm_to_amplitude(power_dbm, self.rload_ohm)

    def reading(self, power_dbm, vref):
        vt = self.thermal_voltage(vref)
        shift = float(follower_shift(self.tap_amplitude(power_dbm), vt))
        return self.offset_v + shape_reading(shift, vref, vt)

    def power_dbm(self, reading, vref):
        vt = self.thermal_voltage(vref)
        shift = reading - self.offset_v + float(sink_term(reading, vref, vt))
        amplitude = amplitude_from_shift(shift, vt)
        return float(amplitude_to_dbm(amplitude / self.tap_ratio, self.rload_ohm))


def fit_offset(constants, pout_dbm, reading, anchor_dbm=ANCHOR_DBM):
    """The one fitted constant: the reading's offset from the follower's equation at the anchor level."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if pout_dbm.size < 2 or pout_dbm.size != reading.size:
        raise ValueError("the offset needs at least two levels with one reading each")
    if not (np.all(np.isfinite(pout_dbm)) and np.all(np.isfinite(reading))):
        raise ValueError("levels and readings must be finite")
    if np.any(np.diff(pout_dbm) <= 0):
        raise ValueError("output power must rise from level to level")
    if not (pout_dbm[0] <= anchor_dbm <= pout_dbm[-1]):
        raise ValueError(f"the typical levels do not straddle {anchor_dbm} dBm")

    # offset of each level with the law's shape alone, interpolated to the anchor
    law = Law(dict(constants, offset_v=0.0))
    vref = law.vref_v
    vt = law.thermal_voltage(vref)
    shape = np.array([shape_reading(float(follower_shift(law.tap_amplitude(p), vt)), vref, vt) for p in pout_dbm])
    return float(np.interp(anchor_dbm, pout_dbm, reading - shape))
