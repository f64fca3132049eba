import sys

import numpy as np

from measure import rf
from measure.wrdata import WrdataError, read, report, run_folder

F0 = 77e9
MATCH_BAND = (76e9, 78e9)
STABILITY_BAND = (1e9, 150e9)
NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")

# sweeps in rising order, and the steps that they must keep
PARTS = ("sp_low.txt", "sp_band.txt", "sp_high.txt")
FINE_BAND = (60e9, 95e9)
FINE_STEP = 50e6
COARSE_STEP = 250e6


def joined(folder, parts=PARTS, names=NAMES):
    """Frequency and S-parameters of every part of the sweep, one after the other."""
    frequency = []
    s = {name: [] for name in names}
    for part in parts:
        path = folder / part
        data = read(path, ["frequency", *names])
        if frequency and data["frequency"][0] <= frequency[-1][-1]:
            raise WrdataError(f"{path}: starts at {data['frequency'][0]:g} Hz, "
                              f"not above the end of the sweep before it")
        frequency.append(data["frequency"])
        for name in names:
            if data[name].dtype.kind != "c":
                raise WrdataError(f"{path}: {name} is not written as a complex vector")
            s[name].append(data[name])
    return np.concatenate(frequency), {name: np.concatenate(parts) for name, parts in s.items()}


def check_steps(frequency, fine_band=FINE_BAND):
    # a resonance narrower than the step would pass unseen
    for (low, high), limit in ((fine_band, FINE_STEP), (STABILITY_BAND, COARSE_STEP)):
        step = rf.largest_step(frequency, low, high)
        if step > limit * (1 + 1e-6):
            raise ValueError(f"step of {step:g} Hz from {low:g} to {high:g} Hz, "
                             f"where at most {limit:g} Hz is allowed")


def figures(folder):
    frequency, s = joined(folder)
    check_steps(frequency)

    k_min, b1_min = rf.stability(frequency, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"],
                                 *STABILITY_BAND)
    return {
        "s21_db": rf.db_at(frequency, s["s_2_1"], F0),
        "s11_max_db": rf.max_db(frequency, s["s_1_1"], *MATCH_BAND),
        "k_min": k_min,
        "b1_min": b1_min,
    }


def main():
    return report("sp_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
