import argparse
import pathlib
import sys

import numpy as np

from measure import compression, wrdata
from measure.detector_law import LAW_FILE, Law

WINDOW_CYCLES = 35
# the deck switches ATEST from REF to DET at cycle 20, before any drive
REF_CYCLES = (5, 18)
LOW_END_DBM = -5.0


def read_log(path):
    names = ("f0_hz", "rload_ohm", "ref_cycles", "level_cycles", "tap_divider", "tap_match")
    figures = {name: wrdata.logged_once(path, name) for name in names}
    levels = np.array(wrdata.logged(path, "pavs_dbm"))
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise ValueError(f"{path}: pavs_dbm must give at least three rising levels, got {levels}")
    figures["pavs_dbm"] = levels
    return figures


def read_waves(path):
    data = wrdata.read(path, ["vout", "vatest"])
    if len(data["time"]) < 100:
        raise ValueError(f"{path}: too few points")
    return data["time"], data["vout"], data["vatest"]


def window(time, f0, start, cycles):
    stop = start + cycles / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 16 * cycles:
        raise ValueError(f"window at {start:.4g} s has under 16 samples a cycle")
    return inside


def fundamental(time, wave, f0, start, cycles):
    # least squares on the simulator's own points, so the uneven step adds no interpolation loss
    inside = window(time, f0, start, cycles)
    phase = 2 * np.pi * f0 * time[inside]
    basis = [np.ones_like(phase)]
    for harmonic in range(1, 6):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    weights = np.linalg.lstsq(np.column_stack(basis), wave[inside], rcond=None)[0]
    return float(np.hypot(weights[1], weights[2]))


def average(time, wave, f0, start, cycles):
    window(time, f0, start, cycles)
    grid = np.linspace(start, start + cycles / f0, 64 * cycles + 1)
    return float(np.trapezoid(np.interp(grid, time, wave), grid) * f0 / cycles)


def reference(time, vatest, f0):
    return average(time, vatest, f0, REF_CYCLES[0] / f0, REF_CYCLES[1] - REF_CYCLES[0])


def measure(run_dir, ref_only=False):
    run_dir = pathlib.Path(run_dir)
    log = read_log(run_dir / "run.log")
    time, vout, vatest = read_waves(run_dir / "detector.txt")
    f0, ref_cycles, level_cycles = log["f0_hz"], int(log["ref_cycles"]), int(log["level_cycles"])
    if ref_cycles < 30 or level_cycles < 2 * WINDOW_CYCLES:
        raise ValueError("REF or level too short for a settled window")

    # REF before the switch, DET over the last cycles of each level
    vref = reference(time, vatest, f0)
    if ref_only:
        return {"vref": vref}
    pout, det = [], []
    for k in range(len(log["pavs_dbm"])):
        start = (ref_cycles + (k + 1) * level_cycles - WINDOW_CYCLES) / f0
        amplitude = fundamental(time, vout, f0, start, WINDOW_CYCLES)
        pout.append(10 * np.log10(amplitude ** 2 / (2 * log["rload_ohm"]) / 1e-3))
        det.append(average(time, vatest, f0, start, WINDOW_CYCLES))
    det = np.array(det)
    return {"vref": vref, "pavs_dbm": log["pavs_dbm"], "pout_dbm": np.array(pout), "det": det,
            "reading": det - vref, "rload_ohm": log["rload_ohm"], "tap_ratio": log["tap_divider"] * log["tap_match"]}


def error_db(pavs_dbm, pout_dbm, read_dbm):
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    error = np.asarray(read_dbm, dtype=float) - pout_dbm
    top = compression.op1db(pavs_dbm, pout_dbm)[0]
    if pout_dbm[0] > LOW_END_DBM:
        raise ValueError(f"the lowest level gives {pout_dbm[0]:.2f} dBm, above {LOW_END_DBM} dBm")
    if top <= LOW_END_DBM:
        raise ValueError(f"OP1dB of {top:.2f} dBm lies below {LOW_END_DBM} dBm")
    last = int(np.argmax(pout_dbm >= top))
    if np.any(np.diff(pout_dbm[:last + 1]) <= 0):
        raise ValueError("output power does not rise with drive up to OP1dB")
    inside = (pout_dbm > LOW_END_DBM) & (pout_dbm < top)
    ends = np.interp([LOW_END_DBM, top], pout_dbm[:last + 1], error[:last + 1])
    return float(np.max(np.abs(np.concatenate([error[inside], ends])))), top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.detector_bench")
    parser.add_argument("--trace", action="store_true", help="print the reading against time, 5 cycles a row")
    parser.add_argument("--law", default=LAW_FILE, help="law file, the committed one unless given")
    parser.add_argument("run_dir", nargs="?", help="run folder, $SIGNOFF_DIR unless given")
    arguments = parser.parse_args(argv)
    run_dir = pathlib.Path(arguments.run_dir) if arguments.run_dir else wrdata.run_folder()
    if arguments.trace:
        return trace(run_dir)

    law = Law.load(arguments.law)
    run = measure(run_dir)
    read = np.array([law.power_dbm(r, run["vref"]) for r in run["reading"]])
    worst, top = error_db(run["pavs_dbm"], run["pout_dbm"], read)
    print(f"# REF {run['vref']:.4f} V, die at {law.temperature_c(run['vref']):.1f} C by the law, OP1dB {top:.2f} dBm")
    print(f"# tap ratio {run['tap_ratio']:.4f} here, {law.tap_ratio:.4f} in the law")
    for pavs, pout, r, p in zip(run["pavs_dbm"], run["pout_dbm"], run["reading"], read):
        print(f"# level {pavs:6.1f} dBm in: {pout:7.3f} dBm out, R {r * 1e3:8.2f} mV, read {p:7.3f} dBm, error {p - pout:+.3f} dB")
    print(f"error_db = {worst:.4f}")


def trace(run_dir):
    log = read_log(run_dir / "run.log")
    time, vout, vatest = read_waves(run_dir / "detector.txt")
    f0, ref_cycles, level_cycles = log["f0_hz"], int(log["ref_cycles"]), int(log["level_cycles"])
    vref = reference(time, vatest, f0)
    for k, pavs in enumerate(log["pavs_dbm"]):
        first = ref_cycles + k * level_cycles
        start = (first + level_cycles - WINDOW_CYCLES) / f0
        pout = 10 * np.log10(fundamental(time, vout, f0, start, WINDOW_CYCLES) ** 2 / (2 * log["rload_ohm"]) / 1e-3)
        print(f"# level {pavs:.1f} dBm in, {pout:.2f} dBm out")
        for cycle in range(first, first + level_cycles, 5):
            reading = average(time, vatest, f0, cycle / f0, 5) - vref
            print(f"{cycle / f0 * 1e9:7.3f} ns  {reading * 1e3:8.2f} mV")


if __name__ == "__main__":
    sys.exit(main())
