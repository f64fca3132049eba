import math
from dataclasses import dataclass

import numpy as np

from model.rapp import Stage

REFERENCE_OHM = 50.0


def dbm_to_wave(power_dbm):
    """Incident wave amplitude from 50 ohm for an available power: sqrt(2 R P)."""
    return np.sqrt(2 * REFERENCE_OHM * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def amplitude_to_dbm(amplitude):
    """Power that an amplitude delivers into 50 ohm: V^2 / (2 R)."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * REFERENCE_OHM) / 1e-3)


@dataclass(frozen=True)
class Driver:
    """Two Rapp stages in cascade through the interstage network.

    Stage 1 maps the wave incident at RFIN to the voltage at the interstage split,
    loaded there by stage 2's input impedance at the carrier. Stage 2 maps that
    voltage to the amplitude at RFOUT, driven through stage 1's output impedance:

        V_split = R1(a_in),   V_out = R2(V_split),   P_out = V_out^2 / (2 * 50)
    """

    stage1: Stage
    stage2: Stage

    def split(self, wave_in):
        return self.stage1.output(wave_in)

    def output(self, wave_in):
        return self.stage2.output(self.split(wave_in))

    def pout_dbm(self, pavs_dbm):
        return amplitude_to_dbm(self.output(dbm_to_wave(pavs_dbm)))

    def gain_db(self, pavs_dbm):
        return self.pout_dbm(pavs_dbm) - np.asarray(pavs_dbm, dtype=float)

    def small_signal_gain_db(self):
        return 20 * math.log10(self.stage1.gain * self.stage2.gain)

    def op1db(self, low_dbm=-60.0, high_dbm=30.0):
        """Input and output power at 1 dB of compression, by bisection on available power."""
        target = self.small_signal_gain_db() - 1
        if float(self.gain_db(high_dbm)) > target:
            raise ValueError(f"the driver does not compress by 1 dB below {high_dbm} dBm in")
        low, high = low_dbm, high_dbm
        for _ in range(100):
            middle = 0.5 * (low + high)
            if float(self.gain_db(middle)) > target:
                low = middle
            else:
                high = middle
        pin = 0.5 * (low + high)
        return pin, pin + target

    def backoff_db(self, pavs_dbm):
        """Each stage's output below its own 1 dB point at one drive, in dB."""
        wave = dbm_to_wave(pavs_dbm)
        first = 20 * math.log10(self.stage1.output_1db() / float(self.split(wave)))
        second = 20 * math.log10(self.stage2.output_1db() / float(self.output(wave)))
        return first, second

    def compression_db(self, pavs_dbm):
        """Each stage's own compression at one drive, in dB."""
        wave = dbm_to_wave(pavs_dbm)
        return (float(self.stage1.compression_db(wave)),
                float(self.stage2.compression_db(self.split(wave))))
