import numpy as np

SAMPLES_PER_CYCLE = 128


def _window(time, wave, f0, cycles):
    if np.iscomplexobj(time) or np.iscomplexobj(wave):
        raise ValueError("a transient record must be real")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and waveform must be one-dimensional and of equal length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not np.all(np.isfinite(wave)):
        raise ValueError("waveform holds NaN or infinite values")
    if f0 <= 0 or cycles < 1 or int(cycles) != cycles:
        raise ValueError("need a positive frequency and a whole number of cycles")

    stop = time[-1]
    start = stop - cycles / f0
    # allow for rounding when the record is exactly the requested length
    if start < time[0] - 1e-6 / f0:
        raise ValueError(f"record of {(stop - time[0]) * f0:.2f} cycles is shorter than {cycles}")
    count = int(cycles) * SAMPLES_PER_CYCLE
    uniform = start + np.arange(count) * (stop - start) / count
    return uniform, np.interp(uniform, time, wave)


def fundamental(time, wave, f0, cycles):
    """Peak phasor of the f0 component over the last whole cycles of the record.

    ngspice steps time unevenly, so the record is resampled on a uniform grid
    before the single DFT bin is taken.
    """
    uniform, samples = _window(time, wave, f0, cycles)
    return complex(2.0 / samples.size * np.sum(samples * np.exp(-2j * np.pi * f0 * uniform)))


def average(time, wave, f0, cycles):
    _, samples = _window(time, wave, f0, cycles)
    return float(samples.mean())


def peak(time, wave, f0, cycles):
    uniform, samples = _window(time, wave, f0, cycles)
    time = np.asarray(time, dtype=float)
    inside = np.asarray(wave, dtype=float)[time >= uniform[0]]
    return float(max(samples[0], inside.max()))


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise ValueError("power must be positive to be given in dBm")
    return 10.0 * np.log10(watts / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10.0 ** (np.asarray(level_dbm, dtype=float) / 10.0)


def load_power(phasor, rload):
    if rload <= 0:
        raise ValueError("load resistance must be positive")
    return abs(phasor) ** 2 / (2.0 * rload)


def _check_sweep(pin_dbm, pout_dbm):
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.shape != pout_dbm.shape or pin_dbm.ndim != 1 or pin_dbm.size < 2:
        raise ValueError("need at least two levels of input and output power")
    if not (np.all(np.isfinite(pin_dbm)) and np.all(np.isfinite(pout_dbm))):
        raise ValueError("power levels hold NaN or infinite values")
    if np.any(np.diff(pin_dbm) <= 0):
        raise ValueError("input levels do not rise")
    return pin_dbm, pout_dbm


def op1db(pin_dbm, pout_dbm):
    """Output 1 dB compression point from a rising sweep.

    Returns (op1db_dbm, gain_ss_db, index, fraction): the small-signal gain is
    the gain at the lowest level, index is the first level compressed by 1 dB
    or more, and fraction places the point between index - 1 and index.
    """
    pin_dbm, pout_dbm = _check_sweep(pin_dbm, pout_dbm)
    gain = pout_dbm - pin_dbm
    compression = gain[0] - gain

    past = np.nonzero(compression >= 1.0)[0]
    if past.size == 0:
        raise ValueError(f"no level reaches 1 dB of compression (largest {compression.max():.2f} dB)")
    index = int(past[0])

    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    pout = pout_dbm[index - 1] + fraction * (pout_dbm[index] - pout_dbm[index - 1])
    return float(pout), float(gain[0]), index, float(fraction)


def psat(pout_dbm):
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pout_dbm.size == 0 or not np.all(np.isfinite(pout_dbm)):
        raise ValueError("no finite output power")
    return float(pout_dbm.max())


def pae(pin_w, pout_w, pdc_w):
    """Power-added efficiency in percent at each level."""
    pin_w, pout_w, pdc_w = (np.asarray(x, dtype=float) for x in (pin_w, pout_w, pdc_w))
    if np.any(pdc_w <= 0):
        raise ValueError("DC power must be positive")
    return 100.0 * (pout_w - pin_w) / pdc_w
