import argparse
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
KELVIN_OFFSET = 273.15
LAW_FILE = pathlib.Path(__file__).with_name("detector_law.json")
GENERATE_COMMAND = "python3 -m model.detector_law --generate"
CONSTANTS = ("tap_ratio", "slope", "offset_v", "vref_v", "temp_ref_c", "dvref_dt_v_per_k", "rload_ohm")
TYPICAL_TEMP_C = 27.0
TEMP_SWEEP_C = (-40.0, 125.0)


def log_i0(x):
    x = np.asarray(x, dtype=float)
    if np.any(x < 0) or not np.all(np.isfinite(x)):
        raise ValueError("log_i0 needs finite arguments at or above zero")
    small = np.minimum(x, 600.0)
    large = np.maximum(x, 600.0)
    # np.i0 overflows near 700, so the asymptotic series takes over at 600
    asymptotic = large - 0.5 * np.log(2 * np.pi * large) + np.log1p(1 / (8 * large) + 9 / (128 * large ** 2))
    return np.where(x < 600.0, np.log(np.i0(small)), asymptotic)


def follower_shift(amplitude, vt):
    return vt * log_i0(np.asarray(amplitude, dtype=float) / vt)


def amplitude_from_shift(shift, vt):
    if not math.isfinite(shift) or shift <= 0:
        raise ValueError(f"detector shift {shift!r} V is not above zero, no amplitude can be read")
    low, high = 0.0, shift + 10 * vt
    while follower_shift(high, vt) < shift:
        high *= 2
    for _ in range(200):
        middle = 0.5 * (low + high)
        if follower_shift(middle, vt) < shift:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def dbm_to_amplitude(power_dbm, rload_ohm):
    return np.sqrt(2 * rload_ohm * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def amplitude_to_dbm(amplitude, rload_ohm):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * rload_ohm) / 1e-3)


class Law:
    def __init__(self, constants):
        missing = [name for name in CONSTANTS if name not in constants]
        if missing:
            raise ValueError(f"detector law lacks {', '.join(missing)}")
        values = {}
        for name in CONSTANTS:
            value = constants[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"detector law constant {name} = {value!r} is not a finite number")
            values[name] = float(value)
        for name in ("tap_ratio", "slope", "vref_v", "rload_ohm"):
            if values[name] <= 0:
                raise ValueError(f"detector law constant {name} must be positive")
        if values["dvref_dt_v_per_k"] >= 0:
            raise ValueError("REF must fall with temperature (dvref_dt_v_per_k below zero)")
        self.__dict__.update(values)

    @classmethod
    def load(cls, path=LAW_FILE):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; make it with {GENERATE_COMMAND}")
        try:
            constants = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from error
        if not isinstance(constants, dict) or "generated" not in constants:
            raise ValueError(f"{path} does not say how it was generated")
        return cls(constants)

    def temperature_c(self, vref):
        return self.temp_ref_c + (vref - self.vref_v) / self.dvref_dt_v_per_k

    def thermal_voltage(self, vref):
        kelvin = self.temperature_c(vref) + KELVIN_OFFSET
        if kelvin <= 0:
            raise ValueError(f"REF at {vref} V gives no physical temperature")
        return BOLTZMANN_OVER_CHARGE * kelvin

    def reading(self, power_dbm, vref):
        amplitude = self.tap_ratio * dbm_to_amplitude(power_dbm, self.rload_ohm)
        return self.offset_v + self.slope * follower_shift(amplitude, self.thermal_voltage(vref))

    def power_dbm(self, reading, vref):
        shift = (reading - self.offset_v) / self.slope
        amplitude = amplitude_from_shift(shift, self.thermal_voltage(vref))
        return float(amplitude_to_dbm(amplitude / self.tap_ratio, self.rload_ohm))


# fit on the typical run

def vector_amplitude(shift, vt):
    low = np.zeros_like(shift)
    high = np.maximum(shift, 0) + 40 * vt
    for _ in range(60):
        middle = 0.5 * (low + high)
        below = follower_shift(middle, vt) < shift
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return np.where(shift > 0, 0.5 * (low + high), np.nan)


def fit(vref, dvref_dt, pavs_dbm, pout_dbm, reading, score, rload_ohm=50.0, temp_c=TYPICAL_TEMP_C, anchor_dbm=0.0):
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    reading = np.asarray(reading, dtype=float)
    if pout_dbm.size < 3 or pout_dbm.size != reading.size:
        raise ValueError("the fit needs at least three levels with one reading each")
    if not (pout_dbm.min() <= anchor_dbm <= pout_dbm.max()):
        raise ValueError(f"the typical levels do not straddle {anchor_dbm} dBm")
    if np.any(reading <= 0):
        raise ValueError("typical readings must be positive")
    vt = BOLTZMANN_OVER_CHARGE * (temp_c + KELVIN_OFFSET)
    anchor_reading = np.exp(np.interp(anchor_dbm, pout_dbm, np.log(reading)))
    anchor_amplitude = dbm_to_amplitude(anchor_dbm, rload_ohm)

    # every ratio and slope on a grid, the offset pinned at the anchor, scored as the bench scores
    ratio, slope = np.meshgrid(np.geomspace(0.1, 2.0, 301), np.linspace(0.5, 1.5, 201), indexing="ij")
    ratio, slope = ratio.ravel()[:, None], slope.ravel()[:, None]
    offset = anchor_reading - slope * follower_shift(ratio * anchor_amplitude, vt)
    amplitude = vector_amplitude((reading[None, :] - offset) / slope, vt) / ratio
    read_dbm = amplitude_to_dbm(amplitude, rload_ohm)
    cost = np.array([score(pavs_dbm, pout_dbm, row) if np.all(np.isfinite(row)) else np.inf for row in read_dbm])
    best = int(np.argmin(cost))
    if not np.isfinite(cost[best]):
        raise ValueError("no ratio and slope read every typical level")
    return {
        "tap_ratio": float(ratio[best, 0]),
        "slope": float(slope[best, 0]),
        "offset_v": float(offset[best, 0]),
        "vref_v": float(vref),
        "temp_ref_c": float(temp_c),
        "dvref_dt_v_per_k": float(dvref_dt),
        "rload_ohm": float(rload_ohm),
    }


# generation through signoff

def run_bench(root, *at):
    command = ["signoff", "sim", "signoff/cisdrive77.toml", "detector", "--corner", "tt", "--samples", "0", "-j", "2"]
    if at:
        command += ["--at", ",".join(at)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    return root / "build" / "signoff" / "cisdrive77.sim.detector" / "spec" / "detector"


def generate(root):
    from model import detector_bench

    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not installed, the law cannot be generated")

    # the typical run gives the ratio, slope, offset and REF at 27 C
    typical = detector_bench.measure(run_bench(root) / "tt")

    # REF at the ends of the range, typical process, gives the thermometer's slope
    runs = run_bench(root, f"temp={TEMP_SWEEP_C[0]:g},{TEMP_SWEEP_C[1]:g}")
    refs = [detector_bench.measure(runs / f"tt_temp_{temp:.1f}", ref_only=True)["vref"] for temp in TEMP_SWEEP_C]
    dvref_dt = (refs[1] - refs[0]) / (TEMP_SWEEP_C[1] - TEMP_SWEEP_C[0])

    def score(pavs, pout, read):
        return detector_bench.error_db(pavs, pout, read)[0]

    constants = fit(typical["vref"], dvref_dt, typical["pavs_dbm"], typical["pout_dbm"], typical["reading"], score,
                    typical["rload_ohm"])
    law = {"generated": f"by {GENERATE_COMMAND} from the detector bench at tt; do not edit"}
    law.update(constants)
    LAW_FILE.write_text(json.dumps(law, indent=2) + "\n")
    for name in CONSTANTS:
        print(f"{name} = {law[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.detector_law")
    parser.add_argument("--generate", action="store_true", help="rerun the typical detector bench and rewrite the law")
    parser.add_argument("--reading", type=float, help="R = V(DET) - V(REF) in volts, converted with --vref")
    parser.add_argument("--vref", type=float)
    arguments = parser.parse_args(argv)
    if arguments.generate:
        generate(pathlib.Path(__file__).resolve().parents[1])
    elif arguments.reading is not None and arguments.vref is not None:
        law = Law.load()
        print(f"temp_c = {law.temperature_c(arguments.vref):.2f}")
        print(f"pout_dbm = {law.power_dbm(arguments.reading, arguments.vref):.3f}")
    else:
        parser.error("give --generate, or --reading and --vref")


if __name__ == "__main__":
    main()
