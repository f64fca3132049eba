import argparse
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import compress_bench, compression, detector_bench, rf, sp_bench  # noqa: E402
from measure.detector_law import Law  # noqa: E402
from measure.wrdata import logged, logged_once  # noqa: E402

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
COLORS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:green"}
F0 = 77e9
S_BAND = (50e9, 100e9)
DETECTOR_LIMIT_DB = 1.5
# the figure that each bench's post script prints, which must agree with the plotted one
POST_FIGURES = {"compress": ("op1db_dbm", "op1db_dbm"), "sp_driver": ("s21_db", "s21_f0_db"),
                "detector": ("error_db", "worst_db")}
POST_TOLERANCE = 0.01
SIZE = (7, 4.5)
DPI = 100
FOOTNOTE_WIDTH = 138


class RunError(ValueError):
    pass


def run_folder(runs, bench, corner):
    """The folder that holds one bench's files, inside the --out folder of its signoff sim."""
    top = pathlib.Path(runs) / bench / corner
    folder = top / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run, make it with signoff sim ... {bench} --corner {corner} --out {top}")
    return top, folder


def post_figure(folder, name):
    # a deck's figures are in its post script's log and a command's in its own; a voided deck run has no post.log
    logs = [log for log in (folder / "post.log", folder / "command.log") if log.is_file()]
    if not logs:
        raise RunError(f"{folder}: no post.log or command.log, the run did not finish (see the signoff sim log beside its folder)")
    return logged_once(logs[0], name)


def netlist_kinds(top):
    """How each cell of a run was simulated, from the netlists that signoff wrote for it."""
    kinds = {}
    for path in sorted((top / "netlists").glob("*.spice")):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            kinds[name.removesuffix(".schematic")] = "schematic"
            continue
        lines = path.read_text().splitlines()
        if not lines or "extracted" not in lines[0]:
            raise RunError(f"{path}: neither a schematic nor an extracted netlist")
        # magic ties floating nets down with Rfloat, which are no wiring resistance
        resistors = any(line[:1] in "Rr" and not line.startswith("Rfloat") for line in lines)
        kinds[name] = "extracted" if resistors else "extracted, capacitance only"
    if not kinds:
        raise RunError(f"{top / 'netlists'}: no netlists")
    return kinds


def netlist_note(kinds):
    extracted = [f"{name} as extracted from its layout ({kind.partition(', ')[2] or 'resistance and capacitance'})"
                 for name, kind in kinds.items() if kind != "schematic"]
    schematic = [name for name, kind in kinds.items() if kind == "schematic"] + ["the matching networks"]
    return ", ".join(extracted + [", ".join(schematic[:-1]) + " and " + schematic[-1] + " as schematics"])


# compression

def read_compress(folder):
    # the command's levels are joined in compress.log, a deck's are in its run.log
    log = folder / "compress.log" if (folder / "compress.log").is_file() else folder / "run.log"
    f0 = logged_once(log, "f0_hz")
    rload = logged_once(log, "rload_ohm")
    pavs_dbm, settles, window, tail = compress_bench.counts(log)

    # the settled window of each level, not the late one of a run with a tail
    levels = [compress_bench.settle_level(folder / f"compress{k}.txt", f0, rload, settle, window, tail)
              for k, settle in enumerate(settles, start=1)]
    pout_dbm = compression.dbm([level["pout_w"] for level in levels])
    op1db_dbm, gain_ss_db, index, fraction = compression.op1db(pavs_dbm, pout_dbm)
    reasons, _ = compress_bench.unsettled(pavs_dbm, levels, index)
    if reasons:
        raise RunError(f"{folder}: levels not settled, " + "; ".join(reasons))
    return {
        "settle_cycles": (min(settles), max(settles)),
        "window_cycles": window,
        "pavs_dbm": pavs_dbm,
        "pout_dbm": pout_dbm,
        "op1db_dbm": op1db_dbm,
        "ip1db_dbm": float(pavs_dbm[index - 1] + fraction * (pavs_dbm[index] - pavs_dbm[index - 1])),
        "gain_ss_db": gain_ss_db,
    }


def draw_compression(runs, note, path):
    window = next(iter(runs.values()))["window_cycles"]
    shortest = min(run["settle_cycles"][0] for run in runs.values())
    longest = max(run["settle_cycles"][1] for run in runs.values())

    figure, (power, gain) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for corner, run in runs.items():
        color = COLORS[corner]
        power.plot(run["pavs_dbm"], run["pout_dbm"], "o-", color=color, markersize=3,
                   label=f"{corner}, OP1dB {run['op1db_dbm']:.1f} dBm")
        gain.plot(run["pavs_dbm"], run["pout_dbm"] - run["pavs_dbm"], "o-", color=color, markersize=3)
        power.plot(run["ip1db_dbm"], run["op1db_dbm"], "D", color=color, markersize=7, markerfacecolor="none")
        gain.plot(run["ip1db_dbm"], run["gain_ss_db"] - 1, "D", color=color, markersize=7, markerfacecolor="none")

    power.set_xlabel("available input power at RFIN (dBm)")
    power.set_ylabel("output power at RFOUT (dBm)")
    power.legend(fontsize=7, loc="lower right")
    gain.set_xlabel("available input power at RFIN (dBm)")
    gain.set_ylabel("transducer gain (dB)")
    for axes in (power, gain):
        axes.grid(True, alpha=0.3)
    figure.suptitle("Compression at 77 GHz, each level settled at its drive", fontsize=10)
    footnote(figure, [
        f"Each level runs at its drive until both stage currents have settled ({shortest} to {longest} carrier cycles) "
        f"before a window of {window} cycles is measured, and the curves and OP1dB (diamonds) are read from that window.",
        f"Corners {', '.join(runs)}, nominal. {note}.",
    ])
    save(figure, path)


# S-parameters

def read_sp(folder):
    frequency, s = sp_bench.joined(folder)
    if frequency[0] > S_BAND[0] or frequency[-1] < S_BAND[1]:
        raise RunError(f"{folder}: sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover "
                       f"{S_BAND[0]:g} to {S_BAND[1]:g} Hz")
    return {
        "frequency": frequency,
        "s11_db": rf.db20(s["s_1_1"]),
        "s21_db": rf.db20(s["s_2_1"]),
        "s22_db": rf.db20(s["s_2_2"]),
        "k": rf.rollett_k(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"]),
        "s21_f0_db": rf.db_at(frequency, s["s_2_1"], F0),
        "s11_f0_db": rf.db_at(frequency, s["s_1_1"], F0),
    }


def draw_sparameters(runs, note, path):
    figure, (s_axes, k_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    styles = {"s21_db": ("-", "S21"), "s11_db": ("--", "S11"), "s22_db": (":", "S22")}
    for corner, run in runs.items():
        frequency = run["frequency"]
        band = (frequency >= S_BAND[0]) & (frequency <= S_BAND[1])
        for key, (style, _) in styles.items():
            s_axes.plot(frequency[band] / 1e9, run[key][band], style, color=COLORS[corner], linewidth=1)
        k_axes.plot(frequency / 1e9, run["k"], color=COLORS[corner], linewidth=1,
                    label=f"{corner}, {run['s21_f0_db']:.1f} dB")

    s_axes.axvline(F0 / 1e9, color="grey", linewidth=0.8)
    s_axes.text(F0 / 1e9, 1.01, "77 GHz", transform=s_axes.get_xaxis_transform(), ha="center", fontsize=7)
    s_axes.set_xlim(S_BAND[0] / 1e9, S_BAND[1] / 1e9)
    s_axes.set_xlabel("frequency (GHz)")
    s_axes.set_ylabel("magnitude (dB)")
    s_axes.legend([plt.Line2D([], [], linestyle=style, color="grey") for style, _ in styles.values()],
                  [label for _, label in styles.values()], fontsize=7, loc="lower left")
    k_axes.axhline(1, color="grey", linewidth=0.8)
    k_axes.set_yscale("log")
    k_axes.set_xlabel("frequency (GHz)")
    k_axes.set_ylabel("Rollett stability factor k")
    k_axes.legend(fontsize=7, loc="best", title="corner, S21 at 77 GHz", title_fontsize=7)
    for axes in (s_axes, k_axes):
        axes.grid(True, alpha=0.3)
    figure.suptitle("Small-signal S-parameters and stability, 50 ohm ports", fontsize=10)
    start = min(run["frequency"][0] for run in runs.values())
    stop = max(run["frequency"][-1] for run in runs.values())
    footnote(figure, [
        f"The carrier (77 GHz) is marked. k is drawn over the whole sweep, {start / 1e9:g} to {stop / 1e9:g} GHz.",
        f"Corners {', '.join(runs)}, nominal. {note}.",
    ])
    save(figure, path)


# detector

def read_detector(folder, law):
    run = detector_bench.measure(folder)
    read_dbm = np.array([law.power_dbm(reading, run["vref"]) for reading in run["reading"]])
    worst_db, top_dbm = detector_bench.error_db(run["pavs_dbm"], run["pout_dbm"], read_dbm)
    return dict(run, error_db=read_dbm - run["pout_dbm"], worst_db=worst_db, op1db_dbm=top_dbm)


def draw_detector(runs, law, note, path):
    figure, (reading_axes, error_axes) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    low = min(run["pout_dbm"].min() for run in runs.values()) - 1
    high = max(run["pout_dbm"].max() for run in runs.values()) + 1
    power = np.linspace(low, high, 81)
    for corner, run in runs.items():
        color = COLORS[corner]
        curve = [law.reading(p, run["vref"]) for p in power]
        reading_axes.plot(power, 1e3 * np.array(curve), color=color, linewidth=1)
        reading_axes.plot(run["pout_dbm"], 1e3 * run["reading"], "o", color=color, markersize=4,
                          label=f"{corner}, REF {run['vref']:.3f} V")
        error_axes.plot(run["pout_dbm"], run["error_db"], "-", color=color,
                        label=f"{corner}, worst {run['worst_db']:.2f} dB")
        judged = run["pout_dbm"] <= run["op1db_dbm"]
        error_axes.plot(run["pout_dbm"][judged], run["error_db"][judged], "o", color=color, markersize=4)
        error_axes.plot(run["pout_dbm"][~judged], run["error_db"][~judged], "o", color=color, markersize=4,
                        markerfacecolor="white")

    reading_axes.set_xlabel("output power at RFOUT (dBm)")
    reading_axes.set_ylabel("R = V(DET) - V(REF) (mV)")
    reading_axes.legend(fontsize=7, loc="upper left")
    error_axes.axhspan(-DETECTOR_LIMIT_DB, DETECTOR_LIMIT_DB, color="tab:green", alpha=0.12)
    error_axes.axvline(detector_bench.LOW_END_DBM, color="grey", linewidth=0.8, linestyle="--")
    largest = max(np.abs(run["error_db"]).max() for run in runs.values())
    error_axes.set_ylim(-max(2.0, largest + 0.3), max(2.0, largest + 0.3))
    error_axes.set_xlabel("output power at RFOUT (dBm)")
    error_axes.set_ylabel("law's power minus output power (dB)")
    error_axes.legend(fontsize=7, loc="lower left")
    for axes in (reading_axes, error_axes):
        axes.grid(True, alpha=0.3)
        axes.set_xlim(low, high)
    figure.suptitle("Envelope detector at 77 GHz against the tester's law", fontsize=10)
    footnote(figure, [
        f"Dots: simulated reading. Lines: the law at each corner's own V(REF). "
        f"Band: {DETECTOR_LIMIT_DB} dB, held from {detector_bench.LOW_END_DBM:g} dBm (dashed) to each corner's OP1dB "
        f"in its detector run, past which the dots are open.",
        f"Corners {', '.join(runs)}, nominal, no mismatch. {note}.",
    ])
    save(figure, path)


def footnote(figure, paragraphs):
    lines = [line for paragraph in paragraphs for line in textwrap.wrap(paragraph, FOOTNOTE_WIDTH)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom", ha="left", color="dimgrey")
    figure.tight_layout(rect=(0, 0.015 + 0.023 * len(lines), 1, 1))


def save(figure, path):
    figure.savefig(path, format="png", dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def read_runs(runs, corners=CORNERS):
    """Every run the plots need, read in full before anything is drawn."""
    law = Law.load()
    readers = {"compress": read_compress, "sp_driver": read_sp,
               "detector": lambda folder: read_detector(folder, law)}
    data = {bench: {} for bench in readers}
    kinds = None
    for bench, reader in readers.items():
        for corner in corners:
            top, folder = run_folder(runs, bench, corner)
            try:
                run = reader(folder)
                printed, plotted = POST_FIGURES[bench]
                expected = post_figure(folder, printed)
            except (ValueError, OSError) as error:
                raise RunError(f"{bench} at {corner}: {error}") from error
            if abs(run[plotted] - expected) > POST_TOLERANCE:
                raise RunError(f"{bench} at {corner}: {plotted} reads {run[plotted]:.4f} here and "
                               f"{printed} = {expected:.4f} in the post script's log")
            data[bench][corner] = run
            found = netlist_kinds(top)
            if kinds is not None and found != kinds:
                raise RunError(f"{top}: netlists {found} differ from the other runs' {kinds}")
            kinds = found

    timing = {run["window_cycles"] for run in data["compress"].values()}
    if len(timing) != 1:
        raise RunError(f"compress runs differ in their windows of {sorted(timing)} cycles")
    return data, law, netlist_note(kinds)


def draw(runs, output, corners=CORNERS):
    data, law, note = read_runs(runs, corners)
    output = pathlib.Path(output)
    output.mkdir(parents=True, exist_ok=True)

    # draw beside the old files and replace them only once all three are drawn
    drawn = {"compression.png": lambda path: draw_compression(data["compress"], note, path),
             "sparameters.png": lambda path: draw_sparameters(data["sp_driver"], note, path),
             "detector.png": lambda path: draw_detector(data["detector"], law, note, path)}
    try:
        for name, drawer in drawn.items():
            drawer(output / f".{name}.new")
        for name in drawn:
            (output / f".{name}.new").replace(output / name)
    finally:
        for name in drawn:
            (output / f".{name}.new").unlink(missing_ok=True)
    return data


def summary(data):
    lines = ["| corner | OP1dB, dBm | S21 at 77 GHz, dB | S11 at 77 GHz, dB | least k | detector REF, V | worst detector error, dB |",
             "|---|---|---|---|---|---|---|"]
    for corner in data["compress"]:
        sp = data["sp_driver"][corner]
        detector = data["detector"][corner]
        lines.append(f"| {corner} | {data['compress'][corner]['op1db_dbm']:.2f} | {sp['s21_f0_db']:.2f} | "
                     f"{sp['s11_f0_db']:.2f} | {sp['k'].min():.3g} | {detector['vref']:.4f} | {detector['worst_db']:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from the compress, sp_driver and detector runs")
    parser.add_argument("runs", help="folder holding BENCH/CORNER, each the --out folder of one signoff sim")
    parser.add_argument("output", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        data = draw(arguments.runs, arguments.output)
    except (ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
