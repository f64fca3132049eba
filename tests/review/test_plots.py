import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "review"))
import plots  # noqa: E402
from measure.detector_law import Law  # noqa: E402

F0 = 77e9
POINTS_PER_CYCLE = 32
GAIN_DB = 25.0
PSAT_W = 0.025
KNEE = 2.0
LAW_SHIFT_DB = 0.3
NAMES = ("compression.png", "sparameters.png", "detector.png")
LEVELS = [-30, -18, -14, -11, -8, -5, -1, 4]
COMPRESS_COLUMNS = ["time", "vout", "isup", "vsup", "pref", "ic1", "ic2", "vce1", "vcb1", "vce2_1", "vce2_2", "vce2_3",
                    "vce2_4", "vcb2_1", "vcb2_2", "vcb2_3", "vcb2_4"]


def output_amplitude(pavs_dbm):
    linear = 1e-3 * 10 ** ((np.asarray(pavs_dbm) + GAIN_DB) / 10)
    pout = linear / (1 + (linear / PSAT_W) ** KNEE) ** (1 / KNEE)
    return np.sqrt(2 * 50 * pout)


def write_table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="", fmt="%.12e")


def write_netlists(top):
    folder = top / "netlists"
    folder.mkdir(parents=True)
    (folder / "pa_core.spice").write_text("* pa_core, extracted by Magic\nCw0 B1 GND 1e-15\nRfloat0 n1 0 1e15\n")
    for cell in ("detector", "test_mux"):
        (folder / f"{cell}.schematic.spice").write_text(f"* {cell}\n")


def run(runs, bench, corner):
    top = runs / bench / corner
    folder = top / "spec" / bench / corner
    folder.mkdir(parents=True)
    write_netlists(top)
    return folder


def write_compress(folder, settle=24, window=40, tail=0, drift=0.0):
    """Levels that start 2 dB above their settled output and run on into a tail 1 dB under it."""
    (folder / "run.log").write_text(f"f0_hz = 77e9\nrload_ohm = 50\nwindow_cycles = {window}\ntail_cycles = {tail}\n"
                                    + "".join(f"pavs_dbm = {level}\nsettle_cycles = {settle}\n"
                                              f"level_cycles = {settle + window + tail}\n" for level in LEVELS))
    cycles = np.arange((settle + window + tail) * POINTS_PER_CYCLE + 1) / POINTS_PER_CYCLE
    time = cycles / F0
    flat = np.ones_like(time)
    scale = np.select([cycles < settle, cycles <= settle + window], [10 ** (2 / 20), 1.0], 10 ** (-1 / 20))
    ramp = 1 + drift * np.clip((cycles - settle) / window, 0, None)
    for number, level in enumerate(LEVELS, start=1):
        vout = scale * output_amplitude(level) * np.sin(2 * np.pi * F0 * time)
        columns = [time, vout, 0.04 * flat, 2.5 * flat, 1.75e-3 * flat, 9e-3 * flat, 24e-3 * ramp,
                   1.1 * flat, 1.6 * flat] + [flat] * 4 + [1.8 * flat] * 4
        write_table(folder / f"compress{number}.txt", COMPRESS_COLUMNS, columns)


def write_sp(folder):
    ranges = {"sp_low.txt": (1e9, 59.75e9, 250e6), "sp_band.txt": (60e9, 95e9, 50e6),
              "sp_high.txt": (95.25e9, 150e9, 250e6)}
    for name, (start, stop, step) in ranges.items():
        frequency = np.linspace(start, stop, int(round((stop - start) / step)) + 1)
        s21 = 10 ** (20 / 20) / (1 + 1j * (frequency - F0) / 20e9)
        s11 = 0.2 * np.exp(1j * frequency / 1e10)
        s12 = 1e-3 * np.ones_like(frequency)
        s22 = 0.3 * np.ones_like(frequency)
        columns = [frequency]
        for value in (s11, s21, s12, s22):
            columns += [value.real, value.imag]
        write_table(folder / name, ["frequency"] + [n for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2") for _ in "ri"],
                    columns)


def write_detector(folder, vref=0.85):
    law = Law.load()
    levels = -6.5 - GAIN_DB + 4 * np.arange(6)
    (folder / "run.log").write_text("f0_hz = 77e9\nrload_ohm = 50\nref_cycles = 40\nlevel_cycles = 70\n"
                                    f"tap_divider = {law.tap_divider}\ntap_match = {law.tap_match}\n"
                                    + "".join(f"pavs_dbm = {level}\n" for level in levels))
    cycles = np.arange((40 + 6 * 70) * POINTS_PER_CYCLE + 1) / POINTS_PER_CYCLE
    index = np.clip((cycles - 40) // 70, -1, 5).astype(int)
    driven = index >= 0
    index = np.maximum(index, 0)
    amplitude = np.where(driven, output_amplitude(levels)[index], 0.0)
    pout = 10 * np.log10(output_amplitude(levels) ** 2 / 100 / 1e-3)

    # each reading belongs to a level 0.3 dB above the true one, so the error is known
    reading = np.array([law.reading(p + LAW_SHIFT_DB, vref) for p in pout])
    vatest = np.where(cycles < 20, vref, vref + np.where(driven, reading[index], 0.0))
    write_table(folder / "detector.txt", ["time", "vout", "vatest"],
                [cycles / F0, amplitude * np.sin(2 * np.pi * cycles), vatest])


def write_post(folder, module):
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    (folder / "post.log").write_text(result.stdout)


@pytest.fixture(scope="module")
def pristine(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plots") / "runs"
    benches = {"compress": (write_compress, "measure.compress_bench"), "sp_driver": (write_sp, "measure.sp_bench"),
               "detector": (write_detector, "measure.detector_bench")}
    for bench, (writer, post) in benches.items():
        for corner in plots.CORNERS:
            place = run(folder, bench, corner)
            writer(place)
            write_post(place, post)
    return folder


@pytest.fixture
def runs(pristine, tmp_path):
    return shutil.copytree(pristine, tmp_path / "runs")


def rewrite_compress(runs, corner, **options):
    folder = runs / "compress" / corner / "spec" / "compress" / corner
    for path in folder.iterdir():
        path.unlink()
    write_compress(folder, **options)
    write_post(folder, "measure.compress_bench")


def settled_dbm():
    return 10 * np.log10(output_amplitude(LEVELS) ** 2 / 100 / 1e-3)


def test_plots_are_written_from_synthetic_runs(runs, tmp_path):
    output = tmp_path / "doc"
    data = plots.draw(runs, output)
    for name in NAMES:
        image = (output / name).read_bytes()
        assert image.startswith(b"\x89PNG") and len(image) < 120_000, name

    assert data["sp_driver"]["tt"]["s21_f0_db"] == pytest.approx(20.0, abs=1e-6)
    assert data["detector"]["tt"]["worst_db"] == pytest.approx(LAW_SHIFT_DB, abs=0.02)
    assert 5 < data["compress"]["tt"]["op1db_dbm"] < 14
    note = plots.netlist_note(plots.netlist_kinds(runs / "compress" / "tt"))
    assert note.startswith("pa_core as extracted from its layout (capacitance only)")


def test_compression_is_read_from_the_settled_window(runs):
    rewrite_compress(runs, "slow_hot", tail=40)
    data = plots.read_runs(runs)[0]["compress"]
    for corner in ("tt", "slow_hot"):
        assert data[corner]["pout_dbm"] == pytest.approx(settled_dbm(), abs=0.05), corner
        assert (data[corner]["settle_cycles"], data[corner]["window_cycles"]) == ((24, 24), 40)
    assert data["slow_hot"]["op1db_dbm"] == pytest.approx(data["tt"]["op1db_dbm"], abs=1e-6)


@pytest.mark.parametrize("damage, named", [("missing run", "detector/slow_cold"), ("unfinished run", "post.log"),
                                           ("missing level", "compress5.txt"), ("garbled number", "sp_band.txt"),
                                           ("unsettled level", "stage 2 current drifts"),
                                           ("short record", "compress1.txt: record of"),
                                           ("other window", "differ in their windows")])
def test_damaged_run_fails_without_drawing(runs, tmp_path, damage, named):
    if damage == "missing run":
        shutil.rmtree(runs / "detector" / "slow_cold")
    elif damage == "unfinished run":
        (runs / "detector" / "tt" / "spec" / "detector" / "tt" / "post.log").unlink()
    elif damage == "missing level":
        (runs / "compress" / "fast_cold" / "spec" / "compress" / "fast_cold" / "compress5.txt").unlink()
    elif damage == "garbled number":
        path = runs / "sp_driver" / "tt" / "spec" / "sp_driver" / "tt" / "sp_band.txt"
        path.write_text(path.read_text().replace("e+10", "e+1O", 1))
    elif damage == "unsettled level":
        rewrite_compress(runs, "fast_cold", drift=0.03)
    elif damage == "short record":
        path = runs / "compress" / "tt" / "spec" / "compress" / "tt" / "compress1.txt"
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:-POINTS_PER_CYCLE]))
    else:
        rewrite_compress(runs, "slow_cold", window=36)
    output = tmp_path / "doc"
    result = subprocess.run([sys.executable, str(ROOT / "review" / "plots.py"), str(runs), str(output)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1 and result.stderr.startswith("plots: ") and named in result.stderr
    assert not any((output / name).exists() for name in NAMES)
