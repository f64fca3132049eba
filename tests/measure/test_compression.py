import shutil

import numpy as np
import pytest

from measure import compress_bench, compression

F0 = 77e9


def uneven_time(cycles, seed=1):
    # uneven steps of 0.05 to 0.4 ps, as ngspice takes them
    steps = np.random.default_rng(seed).uniform(0.05e-12, 0.4e-12, int(cycles / F0 / 0.1e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= cycles / F0]


def rapp_dbm(pin_dbm, gain, psat_w, knee):
    pin_w = compression.watts(pin_dbm)
    return compression.dbm(gain * pin_w / (1 + (gain * pin_w / psat_w) ** knee) ** (1 / knee))


def rapp_op1db_dbm(psat_w, knee):
    # the gain is 1 dB down where (1 + u^p)^(1/p) = 10^0.1, u being the linear output over psat
    u = (10 ** (knee / 10) - 1) ** (1 / knee)
    return 10 * np.log10(psat_w * u / 10 ** 0.1 / 1e-3)


# fundamental

def test_fundamental_of_known_tone():
    time = uneven_time(40)
    wave = 0.4 + 0.1 * np.cos(2 * np.pi * F0 * time + 0.3) + 0.05 * np.sin(4 * np.pi * F0 * time)
    phasor = compression.fundamental(time, wave, F0, 20)
    assert phasor == pytest.approx(0.1 * np.exp(0.3j), abs=2e-4)

    # 0.1 V peak on 50 ohm is 0.1 mW
    assert compression.dbm(compression.load_power(phasor, 50)) == pytest.approx(-10.0, abs=0.02)
    assert compression.average(time, wave, F0, 20) == pytest.approx(0.4, abs=1e-4)
    window = time >= time[-1] - 20 / F0
    assert compression.peak(time, wave, F0, 20) == pytest.approx(wave[window].max())


def test_fundamental_uses_only_the_last_cycles():
    time = uneven_time(40)
    amplitude = np.where(time < 20 / F0, 0.5, 0.1)
    phasor = compression.fundamental(time, amplitude * np.sin(2 * np.pi * F0 * time), F0, 19)
    assert abs(phasor) == pytest.approx(0.1, rel=5e-3)


@pytest.mark.parametrize("change", ["short", "nan", "reversed", "complex"])
def test_fundamental_refuses_bad_record(change):
    time = uneven_time(30)
    wave = np.sin(2 * np.pi * F0 * time)
    if change == "short":
        time, wave = time[time < 15 / F0], wave[time < 15 / F0]
    elif change == "nan":
        wave[100] = np.nan
    elif change == "reversed":
        time[[100, 101]] = time[[101, 100]]
    else:
        wave = wave + 0j
    with pytest.raises(ValueError):
        compression.fundamental(time, wave, F0, 20)


# compression point

@pytest.mark.parametrize("knee", [1, 2, 3])
def test_op1db_of_rapp_curve(knee):
    psat_w = 20e-3
    levels = np.arange(-40.0, 0.05, 0.1)
    pout = rapp_dbm(levels, 100, psat_w, knee)
    op1db, gain_ss, index, _ = compression.op1db(levels, pout)
    assert gain_ss == pytest.approx(20.0, abs=0.01)
    assert op1db == pytest.approx(rapp_op1db_dbm(psat_w, knee), abs=0.01)

    gain = pout - levels
    assert gain[index] <= gain_ss - 1 < gain[index - 1]


def test_op1db_of_rapp_curve_at_eight_levels():
    # 20 mW saturation, knee 2: OP1dB is 10.846 dBm
    levels = np.array([-30.0, -15, -12, -10, -8, -6, -4, -2])
    op1db, gain_ss, index, _ = compression.op1db(levels, rapp_dbm(levels, 100, 20e-3, 2))
    assert op1db == pytest.approx(10.846, abs=0.1)
    assert index == 4


def test_op1db_interpolates_between_bracketing_levels():
    levels = np.array([-20.0, -10.0, -5.0, 0.0])
    gain = np.array([15.0, 15.2, 14.5, 13.0])
    op1db, gain_ss, index, fraction = compression.op1db(levels, levels + gain)
    assert (gain_ss, index) == (15.0, 3)
    assert fraction == pytest.approx(1 / 3)
    assert op1db == pytest.approx(9.5 + 3.5 / 3)


@pytest.mark.parametrize("levels, gain, message", [
    ([-20, -10, -5], [15.0, 14.8, 14.2], "no level reaches"),
    ([-20, -5, -10], [15.0, 14.0, 13.0], "do not rise"),
    ([-20, -20, -10], [15.0, 14.0, 13.0], "do not rise"),
    ([-20], [15.0], "at least two"),
    ([-20, -10, np.nan], [15.0, 14.0, 13.0], "NaN"),
])
def test_op1db_refuses(levels, gain, message):
    levels = np.array(levels, dtype=float)
    with pytest.raises(ValueError, match=message):
        compression.op1db(levels, levels + np.array(gain))


def test_pae_and_psat():
    assert compression.pae([1e-3], [11e-3], [100e-3]) == pytest.approx([10.0])
    assert compression.psat([3.0, 12.5, 11.0]) == 12.5
    with pytest.raises(ValueError):
        compression.pae([1e-3], [11e-3], [0.0])


# drive post script

def test_drive_bench_on_ngspice_case(post, case):
    # 0.1 V on 50 ohm from -20 dBm is 10 dB
    code, figures, error = post("measure.drive_bench", case("drive"))
    assert code == 0, error
    assert figures == {"gain_db": pytest.approx(10.0, abs=0.05)}


@pytest.mark.parametrize("fault", ["no log", "no wave", "no level", "garbled level", "short"])
def test_drive_bench_fails(post, tmp_path, fault, case):
    shutil.copytree(case("drive"), tmp_path, dirs_exist_ok=True)
    log = tmp_path / "run.log"
    wave = tmp_path / "drive.txt"
    if fault == "no log":
        log.unlink()
    elif fault == "no wave":
        wave.unlink()
    elif fault == "no level":
        log.write_text(log.read_text().replace("pavs_dbm = -20", ""))
    elif fault == "garbled level":
        log.write_text(log.read_text().replace("pavs_dbm = -20", "pavs_dbm = -20 dBm"))
    else:
        lines = wave.read_text().splitlines()
        wave.write_text("\n".join(lines[:300]) + "\n")
    code, figures, error = post("measure.drive_bench", tmp_path)
    assert code != 0 and not figures and error


# compress post script

def expected_compress():
    # the tanh stage of cases/compress: 20 dB of voltage gain into 1 V, output on 50 ohm
    levels = np.array([-30.0, -16.0, -12.0, -6.0])
    drive = 10 * np.sqrt(0.1 * 10 ** (levels / 10))
    phase = 2 * np.pi * (np.arange(20000) + 0.5) / 20000
    fundamental = np.array([2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)) for x in drive])
    pout_w = fundamental ** 2 / 100
    pout_dbm = 10 * np.log10(pout_w / 1e-3)
    pdc_w = 2.5 * (0.04 + 0.02 * np.tanh(drive) ** 2) + 1.8e-3

    gain = pout_dbm - levels
    compressed = gain[0] - gain
    assert compressed[1] < 1 < compressed[2] < compressed[3]
    fraction = (1 - compressed[1]) / (compressed[2] - compressed[1])
    return {
        "op1db_dbm": pout_dbm[1] + fraction * (pout_dbm[2] - pout_dbm[1]),
        "psat_dbm": pout_dbm[3],
        "psat_slope_db_per_db": (pout_dbm[3] - pout_dbm[2]) / (levels[3] - levels[2]),
        "pae_peak_pct": max(100 * (pout_w - 1e-3 * 10 ** (levels / 10)) / pdc_w),
        "pdc_mw": 1e3 * (pdc_w[1] + fraction * (pdc_w[2] - pdc_w[1])),
        "vce_peak_v": 0.9 + np.tanh(drive[2]),
        "vcb_peak_v": 1.6 + np.tanh(drive[2]),
        "gain_ss_db": gain[0],
        "idle_stage1_ma": 9.0,
        "idle_stage2_ma": 24.0,
    }


def test_compress_bench_on_ngspice_case(post, case):
    code, figures, error = post("measure.compress_bench", case("compress"))
    assert code == 0, error
    expected = expected_compress()
    assert set(figures) == set(expected)

    # 32 steps a cycle in the case files read about 0.03 dB low
    for name in ("op1db_dbm", "psat_dbm", "gain_ss_db", "psat_slope_db_per_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05), name
    assert "drift_db" not in figures
    assert figures["pae_peak_pct"] == pytest.approx(expected["pae_peak_pct"], rel=0.01)
    for name in ("pdc_mw", "vce_peak_v", "vcb_peak_v", "idle_stage1_ma", "idle_stage2_ma"):
        assert figures[name] == pytest.approx(expected[name], rel=2e-3), name


def test_level_drift_compares_the_last_window_with_the_one_before(tmp_path):
    # 40 cycles of a 1 V tone whose last 20 cycles are 5 percent larger
    time = uneven_time(40)
    time = np.append(time[time < 40 / F0], 40 / F0)
    vout = np.where(time > 20 / F0, 1.05, 1.0) * np.sin(2 * np.pi * F0 * time)
    columns = {name: np.ones_like(time) for name in compress_bench.VECTORS[1:]}
    columns["vout"] = vout
    path = tmp_path / "compress1.txt"
    rows = [" ".join(compress_bench.VECTORS)]
    rows += [" ".join(f"{value:.17g}" for value in values)
             for values in zip(time, *(columns[name] for name in compress_bench.VECTORS[1:]))]
    path.write_text("\n".join(rows) + "\n")
    level = compress_bench.measure_level(path, F0, 50, 20)
    assert level["drift_db"] == pytest.approx(20 * np.log10(1.05), abs=0.01)
    assert level["pout_w"] == pytest.approx(1.05 ** 2 / 100, rel=0.01)


@pytest.mark.parametrize("cycles, expected", [(40, 20), (700, 100), (201, 100), (9, 4)])
def test_window_of_a_level(cycles, expected):
    assert compress_bench.window(cycles) == expected


@pytest.mark.parametrize("cycles", [3, 40.5, -40])
def test_window_refuses(cycles):
    with pytest.raises(ValueError):
        compress_bench.window(cycles)


@pytest.mark.parametrize("fault", ["missing level", "extra level", "falling levels",
                                   "no compression", "missing vector", "no f0", "no cycles"])
def test_compress_bench_fails(post, tmp_path, fault, case):
    shutil.copytree(case("compress"), tmp_path, dirs_exist_ok=True)
    log = tmp_path / "run.log"
    text = log.read_text()
    if fault == "missing level":
        (tmp_path / "compress3.txt").unlink()
    elif fault == "extra level":
        shutil.copy(tmp_path / "compress4.txt", tmp_path / "compress5.txt")
    elif fault == "falling levels":
        log.write_text(text.replace("pavs_dbm = -12", "pavs_dbm = -17"))
    elif fault == "no compression":
        log.write_text(text.replace("pavs_dbm = -12", "").replace("pavs_dbm = -6", ""))
        (tmp_path / "compress3.txt").unlink()
        (tmp_path / "compress4.txt").unlink()
    elif fault == "missing vector":
        path = tmp_path / "compress2.txt"
        path.write_text(path.read_text().replace(" ic2", " ic3", 1))
    elif fault == "no cycles":
        log.write_text(text.replace("level_cycles = 40", ""))
    else:
        log.write_text(text.replace("f0_hz = 77e9", ""))
    code, figures, error = post("measure.compress_bench", tmp_path)
    assert code != 0 and not figures and error
