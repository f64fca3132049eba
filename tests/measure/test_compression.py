import shutil

import numpy as np
import pytest

from measure import compression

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
