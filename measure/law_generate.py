import argparse
import json
import pathlib
import shutil
import subprocess
import sys

from measure import detector_bench, wrdata
from measure.detector_law import CONSTANTS, GENERATE_COMMAND, LAW_FILE, TEMP_SWEEP_C, TYPICAL_TEMP_C, Law, fit_offset

def run_bench(root, out, *at):
    command = ["signoff", "sim", "signoff/cisdrive77.toml", "detector", "--corner", "tt", "--samples", "0",
               "-j", "2", "--out", str(out)]
    if at:
        command += ["--at", ",".join(at)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    folder = pathlib.Path(root) / out / "spec" / "detector"
    if not folder.is_dir():
        sys.stderr.write(done.stderr)
        raise RuntimeError(f"the detector bench left no runs in {folder}")
    return folder


def generate(root, out):
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not installed, the law cannot be generated")
    out = pathlib.Path(out)

    # tap from the bench's AC run, REF and the anchor from its levels, all at tt
    folder = run_bench(root, out / "tt") / "tt"
    typical = detector_bench.measure(folder)
    constants = {
        "tap_divider": wrdata.logged_once(folder / "run.log", "tap_divider"),
        "tap_match": wrdata.logged_once(folder / "run.log", "tap_match"),
        "vref_v": typical["vref"],
        "temp_ref_c": TYPICAL_TEMP_C,
        "rload_ohm": typical["rload_ohm"],
    }

    # REF at both ends of the range, typical process, gives the thermometer's slope
    runs = run_bench(root, out / "temp", f"temp={TEMP_SWEEP_C[0]:g},{TEMP_SWEEP_C[1]:g}")
    refs = [detector_bench.measure(runs / f"tt_temp_{temp:.1f}", ref_only=True)["vref"] for temp in TEMP_SWEEP_C]
    constants["dvref_dt_v_per_k"] = (refs[1] - refs[0]) / (TEMP_SWEEP_C[1] - TEMP_SWEEP_C[0])

    constants["offset_v"] = fit_offset(constants, typical["pout_dbm"], typical["reading"])
    Law(constants)
    law = {"generated": f"by {GENERATE_COMMAND} (make law) from the detector bench at tt; "
                        "offset_v alone is fitted (at 0 dBm output), the rest are measured or set by the bench; do not edit"}
    law.update({name: constants[name] for name in CONSTANTS})
    LAW_FILE.write_text(json.dumps(law, indent=2) + "\n")
    for name in CONSTANTS:
        print(f"{name} = {law[name]:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.law_generate")
    parser.add_argument("--generate", action="store_true", help="rerun the typical detector bench and rewrite the law")
    parser.add_argument("--out", default="build/law", help="folder for the bench runs of --generate")
    parser.add_argument("--reading", type=float, help="R = V(DET) - V(REF) in volts, converted with --vref")
    parser.add_argument("--vref", type=float)
    arguments = parser.parse_args(argv)
    if arguments.generate:
        generate(pathlib.Path(__file__).resolve().parents[1], arguments.out)
    elif arguments.reading is not None and arguments.vref is not None:
        law = Law.load()
        print(f"temp_c = {law.temperature_c(arguments.vref):.2f}")
        print(f"pout_dbm = {law.power_dbm(arguments.reading, arguments.vref):.3f}")
    else:
        parser.error("give --generate, or --reading and --vref")


if __name__ == "__main__":
    main()
