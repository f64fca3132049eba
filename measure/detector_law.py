import json
import math
import pathlib

import numpy as np

from model.follower import (amplitude_from_shift, follower_shift, log_i0, shape_reading, sink_term,  # noqa: F401
                            thermal_voltage)

LAW_FILE = pathlib.Path(__file__).with_name("detector_law.json")
GENERATE_COMMAND = "python3 -m measure.law_generate --generate"
CONSTANTS = ("tap_divider", "tap_match", "offset_v", "vref_v", "temp_ref_c", "dvref_dt_v_per_k", "rload_ohm")
TYPICAL_TEMP_C = 27.0
TEMP_SWEEP_C = (-40.0, 125.0)
ANCHOR_DBM = 0.0


def dbm_to_amplitude(power_dbm, rload_ohm):
    return np.sqrt(2 * rload_ohm * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def amplitude_to_dbm(amplitude, rload_ohm):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * rload_ohm) / 1e-3)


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
