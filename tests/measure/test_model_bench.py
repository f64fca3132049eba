import numpy as np
import pytest

from conftest import CASES, ROOT, run_deck
from measure import model_bench
from measure.wrdata import WrdataError, logged
from model.detector import Detector
from model.driver import Driver, amplitude_to_dbm, dbm_to_wave
from model.follower import thermal_voltage
from model.rapp import Stage

F0 = 77e9
FIRST = complex(2.8, -6.1)
SECOND = complex(1.5, 2.1)
STAGE1 = Stage(gain=0.9, vsat=0.3, knee=1.2)
STAGE2 = Stage(gain=21.0, vsat=1.6, knee=1.3)
PAVS = [-30, -16, -10, -6, -3, 0, 3, 6]
EMF = [0.01, 0.04, 0.08, 0.12, 0.16, 0.226, 0.32, 0.453]
TAPS = [0.1, 0.14, 0.2, 0.28, 0.4, 0.56, 0.8, 1.1, 1.5, 2.0]
DETECTOR = Detector(slope=0.6, offset=-0.015, match=1.0, floor=0.0, vt=thermal_voltage(27.0), vref=0.79)


def wave_file(path, cycles, **amplitudes):
    time = np.arange(64 * cycles + 1) / (64 * F0)
    columns = [time]
    for value in amplitudes.values():
        columns.append(value[0] + value[1] * np.sin(2 * np.pi * F0 * time))
    rows = [" ".join(f"{x:.9e}" for x in row) for row in np.column_stack(columns)]
    path.write_text(" ".join(["time", *amplitudes]) + "\n" + "\n".join(rows) + "\n")


@pytest.fixture(autouse=True)
def typical_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def single_runs(root):
    for name in ("ports", "stage1", "stage2", "detector", "noise"):
        (root / name).mkdir()
    (root / "ports" / "ports.log").write_text(
        f"zout1_re = {FIRST.real}\nzout1_im = {FIRST.imag}\nzin2_re = {SECOND.real}\nzin2_im = {SECOND.imag}\n")

    log = ["f0_hz = 77e9", "window_cycles = 40"]
    for k, pavs in enumerate(PAVS, start=1):
        log += ["settle_cycles = 0", "level_cycles = 40", f"pavs_dbm = {pavs}"]
        wave_file(root / "stage1" / f"stage1_{k}.txt", 40, vout=(0.0, float(STAGE1.output(dbm_to_wave(pavs)))))
    (root / "stage1" / "stage1.log").write_text("\n".join(log) + "\n")

    log = ["f0_hz = 77e9", "window_cycles = 40"]
    share = abs(SECOND / (FIRST + SECOND))
    for k, emf in enumerate(EMF, start=1):
        log += ["settle_cycles = 0", "level_cycles = 40", f"emf_v = {emf}"]
        out = float(STAGE2.output(emf * share))
        wave_file(root / "stage2" / f"stage2_{k}.txt", 40, vout=(0.0, out), vcollector=(2.5, 1.24 * out))
    (root / "stage2" / "stage2.log").write_text("\n".join(log) + "\n")

    log = ["f0_hz = 77e9", "level_cycles = 60"]
    for k, tap in enumerate(TAPS, start=1):
        log.append(f"tap_v = {tap}")
        reading = float(DETECTOR.from_collector(tap))
        wave_file(root / "detector" / f"detector_{k}.txt", 60, vtap=(0.0, tap), reading=(reading, 0.0), vref=(0.79, 0.0))
    (root / "detector" / "detector.log").write_text("\n".join(log) + "\n")
    (root / "noise" / "noise.log").write_text("noise_v = 8e-05\n")
    return model_bench.split_impedances(root / "ports" / "ports.log")


def test_single_runs_give_back_their_stages(tmp_path):
    first, second = single_runs(tmp_path)
    driver, detector, fits = model_bench.characterise(tmp_path, first, second)
    assert driver.stage1.gain == pytest.approx(STAGE1.gain, rel=1e-3)
    assert driver.stage1.vsat == pytest.approx(STAGE1.vsat, rel=1e-2)
    assert driver.stage2.knee == pytest.approx(STAGE2.knee, rel=1e-2)
    assert detector.slope == pytest.approx(DETECTOR.slope, rel=1e-3)
    assert detector.offset == pytest.approx(DETECTOR.offset, abs=1e-4)
    assert detector.match == pytest.approx(1.24, rel=1e-3)
    assert max(fits.values()) < 0.01


def test_missing_single_stage_run_fails(tmp_path):
    first, second = single_runs(tmp_path)
    (tmp_path / "stage2" / "stage2_5.txt").unlink()
    with pytest.raises(WrdataError):
        model_bench.characterise(tmp_path, first, second)


def test_garbled_single_stage_run_fails(tmp_path):
    first, second = single_runs(tmp_path)
    path = tmp_path / "stage1" / "stage1_4.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WrdataError):
        model_bench.characterise(tmp_path, first, second)


def test_extra_level_file_fails(tmp_path):
    first, second = single_runs(tmp_path)
    (tmp_path / "stage1" / "stage1_9.txt").write_text((tmp_path / "stage1" / "stage1_8.txt").read_text())
    with pytest.raises(model_bench.BenchError):
        model_bench.characterise(tmp_path, first, second)


def test_split_with_negative_resistance_fails(tmp_path):
    (tmp_path / "ports.log").write_text("zout1_re = -1\nzout1_im = 2\nzin2_re = 1\nzin2_im = 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.split_impedances(tmp_path / "ports.log")


def test_port_networks_block_dc():
    capacitive = model_bench.port_network("load", complex(3, -6))
    inductive = model_bench.port_network("load", complex(1.5, 2))
    assert "c1 P a" in capacitive and "cblock" not in capacitive
    assert "cblock P a" in inductive and "l1 b N" in inductive


def driver_runs(root, low, high, settle=0, lowest=100.0):
    for name, drives in (("driver_low", low), ("driver_high", high)):
        (root / name).mkdir()
        log = ["f0_hz = 77e9", "window_cycles = 40"]
        for k, pavs in enumerate(drives, start=1):
            settled = settle * (pavs >= lowest)
            cycles = 40 + settled
            log += [f"settle_cycles = {settled}", f"level_cycles = {cycles}", f"pavs_dbm = {pavs}"]
            out = float(STAGE2.output(STAGE1.output(dbm_to_wave(pavs))))
            wave_file(root / name / f"{name}_{k}.txt", cycles, vout=(0.0, out), reading=(0.1, 0.0), vref=(0.79, 0.0))
        (root / name / f"{name}.log").write_text("\n".join(log) + "\n")


def test_driver_sweep_joins_its_two_parts(tmp_path):
    driver_runs(tmp_path, [-40, -34, -30, -26], [-11, -8, -5, -1, 4])
    pavs, pout, reading, vref = model_bench.transistors(tmp_path)
    assert list(pavs) == [-40, -34, -30, -26, -11, -8, -5, -1, 4]
    assert pout.size == 9 and vref == pytest.approx(0.79)


def test_driver_parts_out_of_order_fail(tmp_path):
    driver_runs(tmp_path, [-40, -34, -30, -6], [-11, -8, -5, -1, 4])
    with pytest.raises(model_bench.BenchError):
        model_bench.transistors(tmp_path)


def test_settled_levels_join_short_ones(tmp_path):
    driver_runs(tmp_path, [-40, -34, -30, -26], [-11, -8, -5, -1, 4], settle=60, lowest=-8)
    pavs, pout, _, _ = model_bench.transistors(tmp_path)
    expected = [amplitude_to_dbm(float(STAGE2.output(STAGE1.output(dbm_to_wave(level))))) for level in pavs]
    assert pout == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("run, old, new, complaint", [
    ("driver_high", "level_cycles = 40", "level_cycles = 500", "driver_high_1.txt"),
    ("driver_low", "level_cycles = 40\n", "", "level lengths"),
], ids=["level shorter than its log", "missing level length"])
def test_damaged_level_log_fails(tmp_path, run, old, new, complaint):
    driver_runs(tmp_path, [-40, -34, -30, -26], [-11, -8, -5, -1, 4])
    log = tmp_path / run / f"{run}.log"
    log.write_text(log.read_text().replace(old, new, 1))
    with pytest.raises(model_bench.BenchError, match=complaint):
        model_bench.transistors(tmp_path)


@pytest.mark.parametrize("name", list(model_bench.SWEEPS))
def test_sweeps_take_the_compress_bench_s_settling(name):
    text = model_bench.deck_text(name)
    compress = (ROOT / "benches" / "compress.sp").read_text()
    parameters = [line for line in compress.splitlines() if line.startswith(".param f0=")]
    assert len(parameters) == 1 and parameters[0] + "\n" in text
    assert "* settling parameters" not in text and text.count("  * settle at this drive\n") == 1
    assert text.count("let fall = exp(-1.1)") == 1 and text.count("resume") == compress.count("resume")
    probes = model_bench.SWEEPS[name]
    assert text.count(f"integ(-i(l.{probes}xinter.lwc2))") == 1 and f"i(l.{probes}xout.lwc4)" in text
    if probes != "xdut.xdrv.":
        assert "xdut.xdrv." not in text


@pytest.mark.parametrize("name", list(model_bench.SWEEPS))
def test_sweeps_settle_from_their_lowest_drive(name):
    assert ".param settle_from=-19.25\n" in model_bench.deck_text(name, -19.25)
    assert ".param settle_from=100\n" in model_bench.deck_text(name)


def test_a_deck_without_its_marks_fails():
    with pytest.raises(model_bench.BenchError, match="mark"):
        model_bench.with_settling("title\n.control\n.endc\n.end\n", "xdut.")


def test_a_compress_deck_without_its_block_fails(tmp_path, monkeypatch):
    deck = tmp_path / "compress.sp"
    deck.write_text((ROOT / "benches" / "compress.sp").read_text().replace("  * settle at this drive\n", ""))
    monkeypatch.setattr(model_bench, "COMPRESS_DECK", deck)
    with pytest.raises(model_bench.BenchError, match="settling blocks"):
        model_bench.settling()


@pytest.mark.parametrize("tau_ns", [0.35, 2.0])
def test_levels_settle_for_their_own_time_constant(tmp_path, tau_ns):
    # stage 2's current moves 10% at the driven level, with one time constant; the idle level stays put
    text = (CASES / "settle" / "settle.sp").read_text().replace("tau2=0.35n", f"tau2={tau_ns}n")
    (tmp_path / "settle.sp").write_text(model_bench.with_settling(text, "xdut.xdrv."))
    run_deck(tmp_path, "settle.sp")
    log = tmp_path / "run.log"
    idle, driven = logged(log, "settle_cycles")
    tau = tau_ns * 1e-9 * F0
    assert idle == 60
    assert 3.3 * tau <= driven <= 3.3 * tau + 20
    assert logged(log, "level_cycles") == [idle + 40, driven + 40]
