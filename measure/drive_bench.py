import sys

from measure import compression
from measure.wrdata import logged_once, read, report, run_folder

CYCLES = 20


def figures(folder):
    log = folder / "run.log"
    pavs_dbm = logged_once(log, "pavs_dbm")
    f0 = logged_once(log, "f0_hz")
    rload = logged_once(log, "rload_ohm")

    data = read(folder / "drive.txt", ["time", "vout"])
    vout = compression.fundamental(data["time"], data["vout"], f0, CYCLES)
    pout_dbm = float(compression.dbm(compression.load_power(vout, rload)))
    return {"gain_db": pout_dbm - pavs_dbm}


def main():
    return report("drive_bench", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
