import sys

import numpy as np

from measure import rf, sp_bench
from measure.wrdata import report, run_folder

STABILITY_BAND = (1e9, 150e9)

# each pair of ports is one copy of the driver, read as a two-port of its own
PAIRS = {"side": ("1", "2"), "stacked": ("3", "4")}
PARTS = ("sp_odd_low.txt", "sp_odd_band.txt", "sp_odd_high.txt")
FINE_BAND = (40e9, 130e9)


def names(pair):
    a, b = PAIRS[pair]
    return [f"s_{a}_{a}", f"s_{a}_{b}", f"s_{b}_{a}", f"s_{b}_{b}"]


def joined(folder):
    """Frequency and every port pair's S-parameters over the whole sweep."""
    return sp_bench.joined(folder, PARTS, [name for pair in PAIRS for name in names(pair)])


def check_steps(frequency):
    sp_bench.check_steps(frequency, FINE_BAND)


def figures(folder):
    frequency, s = joined(folder)
    check_steps(frequency)

    results = {}
    for pair in PAIRS:
        s11, s12, s21, s22 = (s[name] for name in names(pair))
        k_min, b1_min = rf.stability(frequency, s11, s12, s21, s22, *STABILITY_BAND)
        k = rf.rollett_k(s11, s12, s21, s22)
        results[pair] = (k_min, b1_min, frequency[int(np.argmin(k))])
    worst = min(results, key=lambda pair: results[pair][0])
    return {
        "k_min": min(k for k, _, _ in results.values()),
        "b1_min": min(b1 for _, b1, _ in results.values()),
        "k_min_ghz": results[worst][2] / 1e9,
        "k_side": results["side"][0],
        "k_stacked": results["stacked"][0],
    }


def main():
    return report("odd_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
