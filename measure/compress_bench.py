import sys

import numpy as np

from measure import compression
from measure.wrdata import WrdataError, logged, logged_once, read, report, run_folder

VECTORS = ["time", "vout", "isup", "vsup", "pref", "vce1", "vce2", "vcb1", "vcb2", "ic1", "ic2"]


LONG_WINDOW = 100


def window(level_cycles):
    """Cycles measured at the end of a level: its second half, at most 100."""
    if level_cycles < 4 or int(level_cycles) != level_cycles:
        raise ValueError(f"a level of {level_cycles} cycles is too short to measure")
    return min(LONG_WINDOW, int(level_cycles) // 2)


def measure_level(path, f0, rload, cycles):
    data = read(path, VECTORS)
    time = data["time"]

    def mean(wave):
        return compression.average(time, wave, f0, cycles)

    def top(*waves):
        return max(compression.peak(time, wave, f0, cycles) for wave in waves)

    # the output drift compares the last window with the one before it, earlier in the level
    last = compression.fundamental(time, data["vout"], f0, cycles)
    split = time[-1] - cycles / f0
    earlier = time < split
    before = compression.fundamental(np.append(time[earlier], split),
                                     np.append(data["vout"][earlier], np.interp(split, time, data["vout"])),
                                     f0, cycles)
    if abs(before) == 0:
        raise ValueError(f"{path}: no output in the window before the last")

    # peaks are taken over the settled cycles, not the turn-on of the tone
    return {
        "drift_db": 20 * np.log10(abs(last) / abs(before)),
        "pout_w": compression.load_power(last, rload),
        "pdc_w": mean(data["vsup"] * data["isup"]) + mean(data["pref"]),
        "vce_v": top(data["vce1"], data["vce2"]),
        "vcb_v": top(data["vcb1"], data["vcb2"]),
        "ic1_a": mean(data["ic1"]),
        "ic2_a": mean(data["ic2"]),
    }


def figures(folder):
    log = folder / "run.log"
    f0 = logged_once(log, "f0_hz")
    rload = logged_once(log, "rload_ohm")
    cycles = window(logged_once(log, "level_cycles"))
    pavs_dbm = np.array(logged(log, "pavs_dbm"))
    if pavs_dbm.size < 2:
        raise WrdataError(f"{log}: {pavs_dbm.size} drive level(s) logged, need at least two")

    count = pavs_dbm.size
    extra = folder / f"compress{count + 1}.txt"
    if extra.exists():
        raise WrdataError(f"{extra} exists but only {count} levels are logged")
    levels = [measure_level(folder / f"compress{k}.txt", f0, rload, cycles) for k in range(1, count + 1)]

    def column(key):
        return np.array([level[key] for level in levels])

    pout_w = column("pout_w")
    pdc_w = column("pdc_w")
    pout_dbm = compression.dbm(pout_w)
    op1db_dbm, gain_ss_db, index, fraction = compression.op1db(pavs_dbm, pout_dbm)

    pdc_at_op1db = pdc_w[index - 1] + fraction * (pdc_w[index] - pdc_w[index - 1])
    pae_pct = compression.pae(compression.watts(pavs_dbm), pout_w, pdc_w)

    figures = {
        "op1db_dbm": op1db_dbm,
        "psat_dbm": compression.psat(pout_dbm),
        "psat_slope_db_per_db": float((pout_dbm[-1] - pout_dbm[-2]) / (pavs_dbm[-1] - pavs_dbm[-2])),
        "pae_peak_pct": float(pae_pct.max()),
        "pdc_mw": 1e3 * max(pdc_w[:index].max(), pdc_at_op1db),
        "vce_peak_v": float(column("vce_v")[: index + 1].max()),
        "vcb_peak_v": float(column("vcb_v")[: index + 1].max()),
        "gain_ss_db": gain_ss_db,
        "idle_stage1_ma": 1e3 * levels[0]["ic1_a"],
        "idle_stage2_ma": 1e3 * levels[0]["ic2_a"],
    }

    # a short level is still ringing up in its first half, so only a long one reads a drift
    if cycles >= LONG_WINDOW:
        figures["drift_db"] = float(np.abs(column("drift_db")[: index + 1]).max())
    return figures


def main():
    return report("compress_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
