import argparse
import json
import math
import pathlib
import re
import statistics
import sys

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
SAMPLES = 30

# reading: (unit, what the tester reads, the tester's assumed accuracy in the reading's unit)
READINGS = {
    "idd_ma": ("mA", "supply current, every enable low, ATEST open", 0.05),
    "iref_pin_v": ("V", "IREF pin voltage with 1 mA into the pin, every enable low", 0.001),
    "isense1_ua": ("uA", "current into ATEST held at 1.0 V, TEN_S1 alone high", 2.0),
    "isense2_ua": ("uA", "current into ATEST held at 1.0 V, TEN_S2 alone high", 4.0),
    "ref_v": ("V", "ATEST open, TEN_REF alone high", 0.001),
    "det_v": ("V", "ATEST open, TEN_DET alone high, no RF drive", 0.001),
    "det_zero_mv": ("mV", "det_v - ref_v, the detector reading at zero drive", 0.2),
    "idd_rest_ma": ("mA", "idd_ma - (9/2 isense1 + 24/4 isense2) / 1000, the supply current that the stages do not draw", 0.1),
}
SPREAD_SHARE = 0.05
RULE = ("guard = 5% of the spread (min to max over every good die) + the largest sigma of one corner's "
        "draws + the tester's accuracy; pass window = (min - guard, max + guard)")
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_run(log, fallback=False):
    """The readings that one tester run printed, as {name: value}. An operating point that converged only by
    ngspice's transient fallback is an error unless fallback is true (a defective die may need it)."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise ValueError(f"{log}: no such file, the run is missing")
    text = log.read_text(errors="replace")
    if "Transient op finished" in text and not fallback:
        raise ValueError(f"{log}: the operating point converged only by ngspice's transient fallback")
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LINE.match(line.strip())
        if not match or match[1] not in READINGS:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{log}:{number}: {match[1]} has the unreadable value '{match[2]}'") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}:{number}: {match[1]} is {match[2]}")
        if match[1] in found and found[match[1]] != value:
            raise ValueError(f"{log}:{number}: {match[1]} is printed twice with two values")
        found[match[1]] = value
    if missing := [name for name in READINGS if name not in found]:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return found


def _netlist(run):
    """'schematic' or 'extracted', from the cells that signoff simulated in the run."""
    cells = pathlib.Path(run) / "cells.spice"
    if not cells.is_file():
        raise ValueError(f"{cells}: no such file")
    return "extracted" if "extracted by Magic" in cells.read_text(errors="replace") else "schematic"


def collect(folder, corners=CORNERS, samples=SAMPLES):
    """[(set, corner, sample or None, readings)] for every run that make limits made; every one must be there."""
    folder = pathlib.Path(folder)
    plan = [("draws", "schematic", "schematic", corner, sample) for corner in corners for sample in range(1, samples + 1)]
    plan += [("schematic nominal", "schematic_nominal", "schematic", corner, None) for corner in corners]
    plan += [("extracted nominal", "extracted", "extracted", corner, None) for corner in corners]
    runs = []
    for label, subfolder, netlist, corner, sample in plan:
        base = folder / subfolder / "spec" / "tester"
        run = base / (f"{corner}_sample_{sample}" if sample else corner)
        readings = read_run(run / "run.log")
        if _netlist(run) != netlist:
            raise ValueError(f"{run}: simulated on the {_netlist(run)} core, expected the {netlist} one")
        runs.append((label, corner, sample, readings))
    for subfolder, count in (("schematic", samples * len(corners)), ("schematic_nominal", len(corners)), ("extracted", len(corners))):
        found = sorted(path.parent.name for path in (folder / subfolder / "spec" / "tester").glob("*/run.log"))
        if len(found) != count:
            raise ValueError(f"{folder / subfolder}: {len(found)} runs where {count} are due")
    return runs


def _round(value):
    return float(f"{value:.6g}")


def windows(runs):
    """{reading: its figures and pass window} over every good die in runs."""
    result = {}
    for name, (unit, about, accuracy) in READINGS.items():
        values = [readings[name] for _, _, _, readings in runs]
        low, high = min(values), max(values)
        by_corner = {}
        for corner in dict.fromkeys(corner for _, corner, _, _ in runs):
            draws = [readings[name] for label, where, _, readings in runs if where == corner and label == "draws"]
            nominal = {label: readings[name] for label, where, _, readings in runs if where == corner and label != "draws"}
            if len(draws) < 2 or set(nominal) != {"schematic nominal", "extracted nominal"}:
                raise ValueError(f"{corner}: fewer than two draws, or a nominal run missing")
            by_corner[corner] = {
                "min": _round(min(draws)), "max": _round(max(draws)), "mean": _round(statistics.fmean(draws)),
                "sigma": _round(statistics.stdev(draws)), "schematic": _round(nominal["schematic nominal"]),
                "extracted": _round(nominal["extracted nominal"]),
                "extracted_minus_schematic": _round(nominal["extracted nominal"] - nominal["schematic nominal"])}
        sigma = max(corner["sigma"] for corner in by_corner.values())
        guard = SPREAD_SHARE * (high - low) + sigma + accuracy
        result[name] = {"unit": unit, "about": about, "min": _round(low), "max": _round(high), "spread": _round(high - low),
                        "largest_corner_sigma": _round(sigma), "tester_accuracy": accuracy, "guard": _round(guard),
                        "low": _round(low - guard), "high": _round(high + guard), "by_corner": by_corner}
    return result


def document(runs, corners, samples, command):
    return {
        "generated": f"generated by make limits ({command}); do not edit, run it again",
        "bench": "tester (benches/tester.sp), read by signoff sim",
        "runs": {
            "draws": f"{samples} mismatch draws with the fixed seeds 1 to {samples} at each of {', '.join(corners)}, on the schematic core",
            "schematic nominal": f"one run without mismatch at each of {', '.join(corners)}, on the schematic core",
            "extracted nominal": f"one run without mismatch at each of {', '.join(corners)}, on the extracted core",
        },
        "good_dies": len(runs),
        "guard_rule": RULE,
        "readings": windows(runs),
    }


def main():
    parser = argparse.ArgumentParser(description="pass windows of the production tester's DC screen")
    parser.add_argument("folder", help="the output folder of make limits")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    command = (f"python3 review/tester_limits.py {arguments.folder} --corners {arguments.corners} "
               f"--samples {arguments.samples} --out {arguments.out}")
    try:
        result = document(collect(arguments.folder, corners, arguments.samples), corners, arguments.samples, command)
    except (ValueError, OSError) as error:
        print(f"tester_limits: {error}", file=sys.stderr)
        return 1
    pathlib.Path(arguments.out).write_text(json.dumps(result, indent=2) + "\n")
    for name, reading in result["readings"].items():
        print(f"{name}: {reading['min']:g} to {reading['max']:g} {reading['unit']}, guard {reading['guard']:g}, "
              f"pass {reading['low']:g} to {reading['high']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
