import math
from dataclasses import dataclass

import numpy as np

ONE_DB = 10 ** (-1 / 20)


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One amplifier stage as a Rapp curve.

    Vout = G Vin / (1 + (G Vin / Vsat)^(2p))^(1/(2p))

    Vin is the amplitude of the wave incident on the stage from 50 ohm and Vout
    the amplitude it drives into 50 ohm, both in volts.
    """

    gain: float    # small-signal voltage gain G
    vsat: float    # saturated output amplitude Vsat, volts
    knee: float    # knee sharpness p

    def __post_init__(self):
        for name in ("gain", "vsat", "knee"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"stage {name} must be finite and positive, got {value!r}")

    def output(self, vin):
        linear = self.gain * np.asarray(vin, dtype=float)
        return linear / (1 + (linear / self.vsat) ** (2 * self.knee)) ** (1 / (2 * self.knee))

    def compression_db(self, vin):
        """Gain lost against the small-signal gain, in dB, positive when compressed."""
        linear = self.gain * np.asarray(vin, dtype=float)
        return 10 / self.knee * np.log10(1 + (linear / self.vsat) ** (2 * self.knee))

    def output_1db(self):
        """Output amplitude at 1 dB of compression: Vsat (10^(p/10) - 1)^(1/(2p)) 10^(-1/20)."""
        return self.vsat * (10 ** (self.knee / 10) - 1) ** (1 / (2 * self.knee)) * ONE_DB


def _residuals(parameters, vin, vout_db):
    gain, vsat, knee = np.exp(parameters)
    linear = gain * vin
    model_db = 20 * np.log10(linear) - 10 / knee * np.log10(1 + (linear / vsat) ** (2 * knee))
    return model_db - vout_db


def fit(vin, vout, iterations=200):
    """Least-squares Rapp fit in dB of output, by Levenberg-Marquardt on log(G), log(Vsat), log(p)."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise FitError("input and output amplitudes must be two vectors of one length")
    if vin.size < 4:
        raise FitError(f"a Rapp fit needs at least four levels, got {vin.size}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))) or np.any(vin <= 0) or np.any(vout <= 0):
        raise FitError("amplitudes must be finite and positive")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    if np.any(np.diff(vin) <= 0):
        raise FitError("two levels share one input amplitude")

    # a sweep that never compresses cannot place Vsat or p
    gain_db = 20 * np.log10(vout / vin)
    if gain_db[0] - gain_db.min() < 1:
        raise FitError(f"the sweep compresses by {gain_db[0] - gain_db.min():.2f} dB, under the 1 dB a fit needs")

    # start from the lowest level's gain and the largest output
    vout_db = 20 * np.log10(vout)
    parameters = np.log([vout[0] / vin[0], 1.2 * vout.max(), 2.0])
    damping = 1e-2
    cost = float(np.sum(_residuals(parameters, vin, vout_db) ** 2))
    for _ in range(iterations):
        residual = _residuals(parameters, vin, vout_db)
        jacobian = np.empty((vin.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (_residuals(parameters + step, vin, vout_db) - residual) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial = parameters + change
            trial_cost = float(np.sum(_residuals(trial, vin, vout_db) ** 2))
            if np.isfinite(trial_cost) and trial_cost <= cost:
                parameters, damping = trial, max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if damping > 1e9 or abs(cost - trial_cost) < 1e-14 * max(cost, 1e-30):
            cost = min(cost, trial_cost)
            break
        cost = trial_cost

    gain, vsat, knee = np.exp(parameters)
    if not (0.2 <= knee <= 50):
        raise FitError(f"knee sharpness {knee:.3g} lies outside 0.2 to 50")
    stage = Stage(float(gain), float(vsat), float(knee))
    worst = float(np.max(np.abs(_residuals(parameters, vin, vout_db))))
    return stage, worst
