import sys

import numpy as np

from model import compression
from model.wrdata import WrdataError, logged, logged_once, read, report, run_folder

CYCLES = 20
VECTORS = ["time", "vout", "isup", "vsup", "pref", "vce1", "vce2", "vcb1", "vcb2", "ic1", "ic2"]


def measure_level(path, f0, rload):
    data = read(path, VECTORS)
    time = data["time"]

    def mean(wave):
        return compression.average(time, wave, f0, CYCLES)

    def top(*waves):
        return max(compression.peak(time, wave, f0, CYCLES) for wave in waves)

    # peaks are taken over the settled cycles, not the turn-on of the tone
    return {
        "pout_w": compression.load_power(compression.fundamental(time, data["vout"], f0, CYCLES), rload),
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
    pavs_dbm = np.array(logged(log, "pavs_dbm"))
    if pavs_dbm.size < 2:
        raise WrdataError(f"{log}: {pavs_dbm.size} drive level(s) logged, need at least two")

    count = pavs_dbm.size
    extra = folder / f"compress{count + 1}.txt"
    if extra.exists():
        raise WrdataError(f"{extra} exists but only {count} levels are logged")
    levels = [measure_level(folder / f"compress{k}.txt", f0, rload) for k in range(1, count + 1)]

    def column(key):
        return np.array([level[key] for level in levels])

    pout_w = column("pout_w")
    pdc_w = column("pdc_w")
    pout_dbm = compression.dbm(pout_w)
    op1db_dbm, gain_ss_db, index, fraction = compression.op1db(pavs_dbm, pout_dbm)

    pdc_at_op1db = pdc_w[index - 1] + fraction * (pdc_w[index] - pdc_w[index - 1])
    pae_pct = compression.pae(compression.watts(pavs_dbm), pout_w, pdc_w)

    return {
        "op1db_dbm": op1db_dbm,
        "psat_dbm": compression.psat(pout_dbm),
        "pae_peak_pct": float(pae_pct.max()),
        "pdc_mw": 1e3 * max(pdc_w[:index].max(), pdc_at_op1db),
        "vce_peak_v": float(column("vce_v")[: index + 1].max()),
        "vcb_peak_v": float(column("vcb_v")[: index + 1].max()),
        "gain_ss_db": gain_ss_db,
        "idle_stage1_ma": 1e3 * levels[0]["ic1_a"],
        "idle_stage2_ma": 1e3 * levels[0]["ic2_a"],
    }


def main():
    return report("compress_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
