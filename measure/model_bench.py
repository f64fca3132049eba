import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import compression
from measure.compress_bench import OVERRUN_CYCLES, clip, window
from measure.detector_law import Law
from measure.levels import LevelError, level_folder, merge, split
from measure.levels import run as run_levels
from measure.wrdata import WrdataError, environment_path, logged, logged_once, read
from model.detector import Detector, fit_slope
from model.follower import thermal_voltage
from model.driver import Driver, amplitude_to_dbm, dbm_to_wave
from model.rapp import FitError, fit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
# the whole driver's sweep is split in two so that its slow levels near compression run beside the rest
RUNS = ("driver_high", "driver_low", "stage2", "stage1", "detector", "noise")
DRIVER_RUNS = ("driver_low", "driver_high")
# sweeps that carry the compress bench's settling block, and where their stage currents are
SWEEPS = {"driver_low": "xdut.xdrv.", "driver_high": "xdut.xdrv.", "stage1": "xdut.", "stage2": "xdut."}
COMPRESS_DECK = ROOT / "benches" / "compress.sp"
COMPRESS_PROBES = "xdut.xdrv."
SETTLING_PARAMETERS = re.compile(r"(?m)^\.param f0=\S+ settle=.*$")
SETTLING_BLOCK = re.compile(r"(?ms)^  \* settle at this drive\n.*?^  \* settled\n")
SETTLING_MARK = "  * settle at this drive\n"
CARRIER_HZ = 77e9
# series capacitor that keeps the bench's port networks off the split's DC
BLOCK_F = 100e-12
LOW_END_DBM = -5.0
# the detector is fitted from a little below the low end to a little past OP1dB
LINE_MARGIN_DB = 1.0


class BenchError(Exception):
    pass


def upper_levels():
    """The driver's own subcircuits above the listed cells, without their includes."""
    text = (ROOT / "cells" / "coil.sp").read_text()
    driver = (ROOT / "cells" / "cisdrive77.sp").read_text()
    kept = [line for line in driver.splitlines() if not line.lower().startswith(".include")]
    return text + "\n" + "\n".join(kept) + "\n"


def settling():
    """The compress bench's settling parameters and its block that settles a level, as text."""
    text = COMPRESS_DECK.read_text()
    parameters, blocks = SETTLING_PARAMETERS.findall(text), SETTLING_BLOCK.findall(text)
    if len(parameters) != 1 or len(blocks) != 1:
        raise BenchError(f"{COMPRESS_DECK} holds {len(parameters)} lines of settling parameters and "
                         f"{len(blocks)} settling blocks, expected one of each")
    names = re.findall(r"(\w+)=", parameters[0])
    lines = [parameters[0], *(f".csparam {name}={{{name}}}" for name in names)]
    return "\n".join(lines) + "\n", blocks[0]


def with_settling(text, probes, lowest=None, name="deck"):
    """A deck's text with the compress bench's settling at its two marks, watching the stage currents under probes.

    Levels from the drive lowest settle, and none where it is not given.
    """
    parameters, block = settling()
    if text.count("* settling parameters\n") != 1 or text.count(SETTLING_MARK) != 1:
        raise BenchError(f"{name} holds no single mark for the settling parameters and block")
    block = block.replace(f"l.{COMPRESS_PROBES}", f"l.{probes}")
    start = "100" if lowest is None else f"{lowest:.6g}"
    parameters += f".param settle_from={start}\n.csparam settle_from={{settle_from}}\n"
    return text.replace("* settling parameters\n", parameters).replace(SETTLING_MARK, block)


def deck_text(name, lowest=None):
    """A deck's text, with the compress bench's settling where it is a sweep."""
    text = (DECKS / f"{name}.sp").read_text()
    return with_settling(text, SWEEPS[name], lowest, f"{name}.sp") if name in SWEEPS else text


def simulate(folder, names, shared, lowest=None):
    """Run the decks side by side, each sweep as one deck a level, and join each sweep's levels again."""
    lowest = lowest or {}
    decks, sweeps = [], {}
    for name in names:
        text = deck_text(name, lowest.get(name))
        if name in SWEEPS:
            parts = split(text)
            sweeps[name] = (text, len(parts))
            decks += [(level_folder(folder / name, number), name, part) for number, part in enumerate(parts, start=1)]
        else:
            decks.append((folder / name, name, text))
    run_levels(decks, shared)
    for name, (text, count) in sweeps.items():
        merge(folder / name, name, text, count)


def levels(folder, name, vectors, drive="pavs_dbm"):
    """Drive of each level and its waves, checked against the files written."""
    log = folder / name / f"{name}.log"
    pavs = np.array(logged(log, drive))
    if pavs.size < 4:
        raise BenchError(f"{log}: {pavs.size} levels logged, need at least four")
    waves = [read(folder / name / f"{name}_{k}.txt", vectors) for k in range(1, pavs.size + 1)]
    if (folder / name / f"{name}_{pavs.size + 1}.txt").exists():
        raise BenchError(f"{name}: more level files than logged levels")
    return pavs, waves


def settled_levels(folder, name, vectors, drive):
    """Levels of a sweep, each cut at the length that its log gives, and their window."""
    log = folder / name / f"{name}.log"
    f0 = logged_once(log, "f0_hz")
    cycles = logged_once(log, "window_cycles")
    if cycles < 4 or int(cycles) != cycles:
        raise BenchError(f"{log}: a window of {cycles} cycles")
    drives, waves = levels(folder, name, vectors, drive)
    lengths, settles = logged(log, "level_cycles"), logged(log, "settle_cycles")
    if not len(lengths) == len(settles) == drives.size:
        raise BenchError(f"{log}: {len(lengths)} level lengths and {len(settles)} settling counts logged "
                         f"for {drives.size} levels")
    cut = []
    for k, (length, settle, data) in enumerate(zip(lengths, settles, waves), start=1):
        recorded = data["time"][-1] * f0
        if length != settle + cycles or recorded < length - 1e-3 or recorded > length + OVERRUN_CYCLES:
            raise BenchError(f"{name}_{k}.txt holds {recorded:.2f} cycles, its level {length:g} "
                             f"after a settle of {settle:g}")
        cut.append(clip(data, length / f0))
    return drives, cut, f0, int(cycles)


def amplitude(data, vector, f0, cycles):
    return abs(compression.fundamental(data["time"], data[vector], f0, cycles))


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    return float(value)


def split_impedances(log):
    """Stage 1's output and stage 2's input impedance at the split, from 1 A probes."""
    first = complex(logged_once(log, "zout1_re"), logged_once(log, "zout1_im"))
    second = complex(logged_once(log, "zin2_re"), logged_once(log, "zin2_im"))
    for name, value in (("stage 1's output", first), ("stage 2's input", second)):
        if value.real <= 0:
            raise BenchError(f"{log}: {name} at the split has {value.real:.3g} ohm of resistance")
    return first, second


def port_network(name, impedance):
    """A subcircuit that presents one impedance at the carrier and blocks DC."""
    omega = 2 * math.pi * CARRIER_HZ
    if impedance.imag < 0:
        lines = [f"c1 P a {-1 / (omega * impedance.imag):.6g}", f"r1 a N {impedance.real:.6g}"]
    else:
        # the block's own reactance is taken off the coil
        lines = [f"cblock P a {BLOCK_F:g}", f"r1 a b {impedance.real:.6g}",
                 f"l1 b N {(impedance.imag + 1 / (omega * BLOCK_F)) / omega:.6g}"]
    return "\n".join([f".subckt {name} P N", *lines, f".ends {name}", ""])


def stage_sweep(folder, name, output, drive):
    drives, waves, f0, cycles = settled_levels(folder, name, [output], drive)
    outputs = np.array([amplitude(data, output, f0, cycles) for data in waves])
    wave = dbm_to_wave(drives) if drive == "pavs_dbm" else drives
    return drives, wave, outputs, waves, f0, cycles


def characterise(folder, first, second):
    """Fit both stages and the detector from the single runs."""
    pavs1, wave1, out1, _, _, _ = stage_sweep(folder, "stage1", "vout", "pavs_dbm")
    emf, _, out2, waves2, f0, cycles = stage_sweep(folder, "stage2", "vout", "emf_v")

    # stage 2's input is the split's voltage that stage 1's source gives across its input
    split2 = emf * abs(second / (first + second))
    try:
        stage1, residual1 = fit(wave1, out1)
        stage2, residual2 = fit(split2, out2)
    except FitError as error:
        raise BenchError(f"stage fit: {error}") from None

    # the output match is passive, so the lowest level gives the collector's share of RFOUT
    match = amplitude(waves2[0], "vcollector", f0, cycles) / out2[0]

    log = folder / "detector" / "detector.log"
    f0_detector = logged_once(log, "f0_hz")
    detector_cycles = window(logged_once(log, "level_cycles"))
    _, taps = levels(folder, "detector", ["vtap", "reading", "vref"], "tap_v")

    def mean(data, vector):
        return compression.average(data["time"], data[vector], f0_detector, detector_cycles)

    tap_amplitude = np.array([amplitude(data, "vtap", f0_detector, detector_cycles) for data in taps])
    tap_reading = np.array([mean(data, "reading") for data in taps])
    vref = float(np.mean([mean(data, "vref") for data in taps]))
    noise = logged_once(folder / "noise" / "noise.log", "noise_v")
    if noise <= 0:
        raise BenchError(f"the detector's .noise reads {noise} V")

    driver = Driver(stage1, stage2)
    _, pout_1db = driver.op1db()

    # the fit covers the output range that the detector row judges
    lowest, highest = match * dbm_to_wave([LOW_END_DBM - LINE_MARGIN_DB, pout_1db + LINE_MARGIN_DB])
    inside = (tap_amplitude >= lowest) & (tap_amplitude <= highest)
    if np.count_nonzero(inside) < 3:
        raise BenchError(f"{np.count_nonzero(inside)} detector levels lie between {lowest:.3f} and {highest:.3f} V")
    vt = thermal_voltage(temperature())
    slope, offset = fit_slope(tap_amplitude[inside], tap_reading[inside], vt, vref)
    detector = Detector(slope, offset, match, noise, vt, vref)

    fits = {"stage1_fit_db": residual1, "stage2_fit_db": residual2}
    return driver, detector, fits


def transistors(folder):
    pavs, waves, timing = [], [], set()
    for name in DRIVER_RUNS:
        drives, data, f0, cycles = settled_levels(folder, name, ["vout", "reading", "vref"], "pavs_dbm")
        timing.add((f0, cycles))
        pavs += list(drives)
        waves += data
    if len(timing) != 1:
        raise BenchError("the two parts of the driver's sweep use different carriers or windows")
    (f0, cycles), = timing
    pavs = np.array(pavs)
    if np.any(np.diff(pavs) <= 0):
        raise BenchError("the driver's levels do not rise from one part of the sweep to the next")
    pout = np.array([amplitude_to_dbm(amplitude(data, "vout", f0, cycles)) for data in waves])
    reading = np.array([compression.average(data["time"], data["reading"], f0, cycles) for data in waves])
    vref = compression.average(waves[0]["time"], waves[0]["vref"], f0, cycles)
    return pavs, pout, reading, vref


def detector_difference(detector, pout, reading, top_dbm, vref):
    """Largest difference of the model's reading from the transistors' between -5 dBm and OP1dB."""
    last = int(np.argmax(pout >= top_dbm)) if np.any(pout >= top_dbm) else pout.size - 1
    if pout[0] > LOW_END_DBM or np.any(np.diff(pout[:last + 1]) <= 0):
        raise BenchError("the driver's levels do not rise through the detector's range from -5 dBm")
    inside = (pout > LOW_END_DBM) & (pout < top_dbm)
    points = np.concatenate([[LOW_END_DBM], pout[inside], [top_dbm]])

    # between levels the reading runs close to straight in amplitude, far from straight in dBm
    measured = np.interp(dbm_to_wave(points), dbm_to_wave(pout[:last + 1]), reading[:last + 1])
    predicted = detector.reading(points)

    law = Law.load()
    read_model = np.array([law.power_dbm(float(r), vref) for r in predicted])
    read_transistors = np.array([law.power_dbm(float(r), vref) for r in measured])
    return float(np.max(np.abs(predicted - measured))), float(np.max(np.abs(read_model - read_transistors)))


def netlist_files(prefix):
    """The run folder, and signoff's header and netlist with the driver's upper levels written into it."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    shared = [folder / f"{prefix}_header.spice", folder / f"{prefix}_cells.spice"]
    shared[0].write_text(header.read_text())
    shared[1].write_text(netlist.read_text() + "\n" + upper_levels())
    return folder, shared


def run():
    folder, shared = netlist_files("model")
    simulate(folder, ["ports"], shared)
    first, second = split_impedances(folder / "ports" / "ports.log")
    shared.append(folder / "model_ports.spice")
    shared[2].write_text(port_network("second_input", second) + port_network("first_output", first))

    # every level runs 40 cycles: with the levels near each sweep's compression settled, the model bench's
    # four corners took the sign-off run past CI's two hours
    simulate(folder, RUNS, shared)

    driver, detector, fits = characterise(folder, first, second)
    pavs, pout, reading, vref = transistors(folder)
    top, gain_ss, _, _ = compression.op1db(pavs, pout)
    pin_1db, model_1db = driver.op1db()
    backoff1, backoff2 = driver.backoff_db(pin_1db)
    squeeze1, squeeze2 = driver.compression_db(pin_1db)
    difference_v, difference_db = detector_difference(detector, pout, reading, top, vref)

    figures = {
        "op1db_error_db": abs(model_1db - top),
        "op1db_model_dbm": model_1db,
        "op1db_transistors_dbm": top,
        "gain_model_db": driver.small_signal_gain_db(),
        "gain_transistors_db": gain_ss,
        "stage1_gain_db": 20 * math.log10(driver.stage1.gain),
        "stage1_vsat_v": driver.stage1.vsat,
        "stage1_knee": driver.stage1.knee,
        "stage2_gain_db": 20 * math.log10(driver.stage2.gain),
        "stage2_vsat_v": driver.stage2.vsat,
        "stage2_knee": driver.stage2.knee,
        "split_out_ohm": abs(first),
        "split_in_ohm": abs(second),
        "backoff_stage1_db": backoff1,
        "backoff_stage2_db": backoff2,
        "compression_stage1_db": squeeze1,
        "compression_stage2_db": squeeze2,
        "detector_slope": detector.slope,
        "detector_offset_mv": 1e3 * detector.offset,
        "detector_match": detector.match,
        "detector_floor_uv": 1e6 * detector.floor,
        "detector_floor_db": float(detector.floor_db(LOW_END_DBM)),
        "detector_model_error_mv": 1e3 * difference_v,
        "detector_model_error_db": difference_db,
    }
    figures.update(fits)

    fitted = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vdd_v": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "stage1": vars(driver.stage1),
        "stage2": vars(driver.stage2),
        "split_ohm": {"stage1_output": [first.real, first.imag], "stage2_input": [second.real, second.imag]},
        "detector": vars(detector),
        "transistors": {"pavs_dbm": pavs.tolist(), "pout_dbm": pout.tolist(), "reading_v": reading.tolist(),
                        "vref_v": vref},
        "figures": figures,
    }
    (folder / "model_fit.json").write_text(json.dumps(fitted, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run()
    except (BenchError, LevelError, WrdataError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
