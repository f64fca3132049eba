import sys

from model import rf
from model.wrdata import WrdataError, read, report, run_folder

F0 = 77e9
MATCH_BAND = (76e9, 78e9)
STABILITY_BAND = (1e9, 150e9)


def figures(path):
    data = read(path, ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"])
    frequency = data["frequency"]
    s = {name: data[name] for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
    for name, value in s.items():
        if value.dtype.kind != "c":
            raise WrdataError(f"{path}: {name} is not written as a complex vector")

    k_min, b1_min = rf.stability(frequency, s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"],
                                 *STABILITY_BAND)
    return {
        "s21_db": rf.db_at(frequency, s["s_2_1"], F0),
        "s11_max_db": rf.max_db(frequency, s["s_1_1"], *MATCH_BAND),
        "k_min": k_min,
        "b1_min": b1_min,
    }


def main():
    return report("sp_bench", lambda: figures(run_folder() / "sp.txt"))


if __name__ == "__main__":
    sys.exit(main())
