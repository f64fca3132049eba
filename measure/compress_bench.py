import sys

import numpy as np

from measure import compression
from measure.wrdata import WrdataError, logged, logged_once, read, report, run_folder

VECTORS = ["time", "vout", "isup", "vsup", "pref", "ic1", "ic2", "vce1", "vcb1"]
CURRENTS = ("ic1", "ic2")
# stage 2's probes are vce2 and vcb2 on a single row, or one column a cluster (vce2_1, vce2_2, ...)
STAGE2_PROBES = ("vce2", "vcb2")

LONG_WINDOW = 100
SETTLE_TAUS = 3.0
DRIFT_PCT = 1.0
DRIFT_DB = 0.05
# a stage current that moves less than this over a level shows no time constant
MOVED_PCT = 1.0
SAMPLES_PER_CYCLE = 128
# where a deck stops a level at its count, the record runs on by less than a step
OVERRUN_CYCLES = 0.05


def window(level_cycles):
    """Cycles measured at the end of a level: its second half, at most 100."""
    if level_cycles < 4 or int(level_cycles) != level_cycles:
        raise ValueError(f"a level of {level_cycles} cycles is too short to measure")
    return min(LONG_WINDOW, int(level_cycles) // 2)


def clip(data, stop):
    """The record up to time stop, closed with an interpolated sample."""
    time = data["time"]
    if stop > time[-1] + 1e-5 * (time[-1] - time[0]) or stop <= time[0]:
        raise ValueError(f"{stop:.4g} s lies outside the record of {time[0]:.4g} to {time[-1]:.4g} s")
    inside = time < stop
    clipped = {"time": np.append(time[inside], stop)}
    for name, wave in data.items():
        if name != "time":
            clipped[name] = np.append(wave[inside], np.interp(stop, time, wave))
    return clipped


def cycle_means(time, wave, f0, start, count):
    """Mean of the wave over each of count whole cycles from time start."""
    time = np.asarray(time, dtype=float)
    if count < 1 or start < time[0] - 1e-3 / f0 or start + count / f0 > time[-1] + 1e-3 / f0:
        raise ValueError(f"{count} cycles from {start:.4g} s do not fit in the record")
    phase = (np.arange(count * SAMPLES_PER_CYCLE) + 0.5) / SAMPLES_PER_CYCLE
    samples = np.interp(start + phase / f0, time, np.asarray(wave, dtype=float))
    return samples.reshape(count, SAMPLES_PER_CYCLE).mean(axis=1)


def _spread(means, window_cycles):
    """Area under the deviation from the last window's mean, over the largest deviation, in cycles."""
    deviation = np.abs(means - means[-window_cycles:].mean())
    peak = int(np.argmax(deviation))
    if deviation[peak] == 0:
        return 0.0, deviation
    return float(deviation[peak:].sum() / deviation[peak]), deviation


def _exponential(means, window_cycles):
    """Time constant of an exponential cut off where the trace ends whose area ratio matches the trace's."""
    measured, deviation = _spread(means, window_cycles)
    length = means.size - int(np.argmax(deviation))

    def spread(tau):
        return _spread(np.exp(-np.arange(length) / tau), window_cycles)[0]

    low, high = 0.05, 1e3 * means.size
    if measured <= spread(low):
        return 0.0
    if measured >= spread(high):
        return float("inf")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if spread(middle) < measured:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def time_constant(means, window_cycles):
    """Time constant in cycles of per-cycle means settling toward their last window.

    The area ratio is compared with that of an exponential cut off at the same place, so
    a trace that ends after three time constants still reads its own, and one too short
    to show its tail reads infinity. It is read from the largest deviation, and again from
    the last cycles above a half and a quarter of it, and the longest is kept, because the
    networks ringing up in the first cycles would otherwise shorten the slow tail that sets
    the settling.
    """
    means = np.asarray(means, dtype=float)
    if means.size < window_cycles or window_cycles < 2:
        raise ValueError(f"a trace of {means.size} cycles has no window of {window_cycles}")
    _, deviation = _spread(means, window_cycles)
    starts = {int(np.argmax(deviation))}
    for share in (0.5, 0.25):
        above = np.nonzero(deviation > share * deviation.max())[0]
        if above.size and means.size - above[-1] > window_cycles:
            starts.add(int(above[-1]))
    return max(_exponential(means[start:], window_cycles) for start in starts)


def line_drift(means):
    """Change of a straight line fitted to per-cycle means across their cycles, in percent of their mean."""
    means = np.asarray(means, dtype=float)
    slope = np.polyfit(np.arange(means.size), means, 1)[0]
    return float(100 * slope * means.size / means.mean())


def probes(data, prefix):
    """Every column of a stage's probe, a cluster's included."""
    found = [wave for name, wave in data.items() if name == prefix or name.startswith(prefix + "_")]
    if not found:
        raise WrdataError(f"no {prefix} probe in the record")
    return found


def window_figures(data, f0, rload, cycles):
    """Figures of the last whole cycles of a record."""
    time = data["time"]

    def mean(wave):
        return compression.average(time, wave, f0, cycles)

    def top(waves):
        return max(compression.peak(time, wave, f0, cycles) for wave in waves)

    last = compression.fundamental(time, data["vout"], f0, cycles)
    half = cycles // 2
    first_half = clip(data, time[-1] - (cycles - half) / f0)
    early = compression.fundamental(first_half["time"], first_half["vout"], f0, half)
    late = compression.fundamental(time, data["vout"], f0, cycles - half)
    if abs(early) == 0:
        raise ValueError("no output in the first half of the window")

    start = time[-1] - cycles / f0
    figures = {
        "pout_w": compression.load_power(last, rload),
        "drift_db": float(20 * np.log10(abs(late) / abs(early))),
        "pdc_w": mean(data["vsup"] * data["isup"]) + mean(data["pref"]),
        "vce_v": top(probes(data, "vce1") + probes(data, STAGE2_PROBES[0])),
        "vcb_v": top(probes(data, "vcb1") + probes(data, STAGE2_PROBES[1])),
    }
    for stage, name in enumerate(CURRENTS, start=1):
        figures[f"{name}_a"] = mean(data[name])
        figures[f"drift{stage}_pct"] = line_drift(cycle_means(time, data[name], f0, start, cycles))
    return figures


def measure_level(path, f0, rload, cycles):
    """Figures of the last cycles of a level's record."""
    return window_figures(read(path, VECTORS), f0, rload, cycles)


def settle_level(path, f0, rload, settle, window_cycles, tail):
    """The settled window of one level, each stage's time constant, and the late window where there is a tail.

    A level's record may run on past its count by less than a step, where the deck stopped it, and
    is cut at the count.
    """
    data = read(path, VECTORS)
    total = settle + window_cycles + tail
    length = data["time"][-1] * f0
    if length < total - 1e-3 or length > total + OVERRUN_CYCLES:
        raise WrdataError(f"{path}: record of {length:.2f} cycles, the level is {total}")
    data = clip(data, total / f0)

    settled = clip(data, (settle + window_cycles) / f0) if tail else data
    level = window_figures(settled, f0, rload, window_cycles)
    level["settle_cycles"] = settle
    for stage, name in enumerate(CURRENTS, start=1):
        means = cycle_means(data["time"], data[name], f0, 0.0, settle + window_cycles)
        final = means[-window_cycles:].mean()
        moved = 100 * np.abs(means - final).max() / abs(final)
        level[f"tau{stage}_cycles"] = time_constant(means, window_cycles) if moved >= MOVED_PCT else 0.0
    if tail:
        level["late"] = window_figures(data, f0, rload, window_cycles)
    return level


def sweep(pavs_dbm, levels):
    """OP1dB and the figures of a sweep up to it, from each level's window."""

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
        "psat_slope_db_per_db": float((pout_dbm[-1] - pout_dbm[-2]) / (pavs_dbm[-1] - pavs_dbm[-2])),
        "pae_peak_pct": float(pae_pct.max()),
        "pdc_mw": 1e3 * max(pdc_w[:index].max(), pdc_at_op1db),
        "gain_ss_db": gain_ss_db,
    }, index


def worst(values):
    """The value of largest magnitude and its place."""
    values = np.abs(np.asarray(values, dtype=float))
    place = int(np.argmax(values))
    return float(values[place]), place


def unsettled(pavs_dbm, levels, index, settle=None):
    """Why the levels up to OP1dB are not settled, and the time constant that they show.

    Each level is held to its own settling count, or to settle where a level carries none.
    """
    reasons = []
    up_to = levels[: index + 1]
    counts = [level.get("settle_cycles", settle) for level in up_to]
    if any(count is None for count in counts):
        raise ValueError("a level carries no settling count and none is given")
    shortfalls = [max(level["tau1_cycles"], level["tau2_cycles"]) - count / SETTLE_TAUS
                  for level, count in zip(up_to, counts)]
    place = int(np.argmax(shortfalls))
    tau = max(up_to[place]["tau1_cycles"], up_to[place]["tau2_cycles"])
    if shortfalls[place] > 0:
        reasons.append(f"settle of {counts[place]} cycles is under {SETTLE_TAUS:g} time constants of "
                       f"{tau:.1f} cycles ({pavs_dbm[place]:g} dBm)")
    else:
        tau, _ = worst([max(level["tau1_cycles"], level["tau2_cycles"]) for level in up_to])
    for stage in (1, 2):
        drift, place = worst([level[f"drift{stage}_pct"] for level in up_to])
        if drift > DRIFT_PCT:
            reasons.append(f"stage {stage} current drifts {drift:.2f}% at {pavs_dbm[place]:g} dBm")
    drift, place = worst([level["drift_db"] for level in up_to])
    if drift > DRIFT_DB:
        reasons.append(f"output drifts {drift:.3f} dB at {pavs_dbm[place]:g} dBm")
    return reasons, tau


def counts(log):
    """Window and tail, logged once, and each level's drive and settling count, checked against its length."""
    once = {}
    for name in ("window", "tail"):
        value = logged_once(log, f"{name}_cycles")
        if value < 0 or int(value) != value:
            raise WrdataError(f"{log}: {name}_cycles = {value} is no whole number of cycles")
        once[name] = int(value)
    window_cycles, tail = once["window"], once["tail"]
    if window_cycles < 4 or window_cycles % 2:
        raise WrdataError(f"{log}: a window of {window_cycles} cycles has no two equal halves")
    if tail and tail < window_cycles:
        raise WrdataError(f"{log}: a tail of {tail} cycles holds no second window of {window_cycles}")

    pavs_dbm = np.array(logged(log, "pavs_dbm"))
    settles, lengths = logged(log, "settle_cycles"), logged(log, "level_cycles")
    if pavs_dbm.size < 2:
        raise WrdataError(f"{log}: {pavs_dbm.size} drive level(s) logged, need at least two")
    if not len(settles) == len(lengths) == pavs_dbm.size:
        raise WrdataError(f"{log}: {pavs_dbm.size} levels logged with {len(settles)} settling counts "
                          f"and {len(lengths)} lengths")
    for settle, length in zip(settles, lengths):
        if settle < 0 or int(settle) != settle:
            raise WrdataError(f"{log}: settle_cycles = {settle} is no whole number of cycles")
        if length != settle + window_cycles + tail:
            raise WrdataError(f"{log}: a level of {length:g} cycles is not its settle, window and tail")
    return pavs_dbm, [int(settle) for settle in settles], window_cycles, tail


def figures(folder, log=None, complaints=sys.stderr):
    log = log or folder / "run.log"
    f0 = logged_once(log, "f0_hz")
    rload = logged_once(log, "rload_ohm")
    pavs_dbm, settles, window_cycles, tail = counts(log)
    count = pavs_dbm.size
    extra = folder / f"compress{count + 1}.txt"
    if extra.exists():
        raise WrdataError(f"{extra} exists but only {count} levels are logged")
    levels = [settle_level(folder / f"compress{k}.txt", f0, rload, settle, window_cycles, tail)
              for k, settle in enumerate(settles, start=1)]

    results, index = sweep(pavs_dbm, levels)
    reasons, tau = unsettled(pavs_dbm, levels, index)
    if reasons:
        del results["op1db_dbm"]
        for reason in reasons:
            print(f"compress_bench: op1db_dbm withheld, {reason}", file=complaints)

    up_to = levels[: index + 1]
    results |= {
        "vce_peak_v": max(level["vce_v"] for level in up_to),
        "vcb_peak_v": max(level["vcb_v"] for level in up_to),
        "idle_stage1_ma": 1e3 * levels[0]["ic1_a"],
        "idle_stage2_ma": 1e3 * levels[0]["ic2_a"],
        "settle_longest_cycles": max(level["settle_cycles"] for level in up_to),
        "bias_tau_cycles": tau,
        "bias_tau_ns": 1e9 * tau / f0,
        "drift_stage1_pct": worst([level["drift1_pct"] for level in up_to])[0],
        "drift_stage2_pct": worst([level["drift2_pct"] for level in up_to])[0],
        "drift_db": worst([level["drift_db"] for level in up_to])[0],
    }

    # the same levels read again at the end of a long tail, for make steady
    if tail:
        late, _ = sweep(pavs_dbm, [level["late"] for level in levels])
        results |= {
            "steady_op1db_dbm": late["op1db_dbm"],
            "steady_psat_dbm": late["psat_dbm"],
            "steady_pdc_mw": late["pdc_mw"],
            "steady_gap_ns": 1e9 * (tail - window_cycles) / f0,
        }
    return results


def main():
    return report("compress_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
