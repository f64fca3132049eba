import json

import numpy as np
import pytest

from measure import compression, detector_bench
from measure.detector_law import (LAW_FILE, Law, amplitude_from_shift, fit_offset, follower_shift, log_i0,
                                 shape_reading, sink_term)

VT_27C = 0.025864925786328753
# I0(2) and I0(10), from tables of the modified Bessel function
I0_OF_2 = 2.2795853023360673
I0_OF_10 = 2815.716628466254
# the root of R + VT ln(1 + R/0.8 V) = VT ln I0(2) at 27 C
READING_OF_2 = 0.0206533

PLAIN = {"tap_divider": 0.5, "tap_match": 1.0, "offset_v": 0.0, "vref_v": 0.8, "temp_ref_c": 27.0,
         "dvref_dt_v_per_k": -1e-3, "rload_ohm": 50.0}


def plain_law(**changes):
    constants = dict(PLAIN)
    constants.update(changes)
    return Law(constants)


def power_for_amplitude(amplitude, tap_ratio=0.5):
    vout = amplitude / tap_ratio
    return 10 * np.log10(vout ** 2 / 100 / 1e-3)


# follower law

def test_log_i0_known_values():
    assert log_i0(2.0) == pytest.approx(np.log(I0_OF_2), rel=1e-12)
    assert log_i0(10.0) == pytest.approx(np.log(I0_OF_10), rel=1e-12)
    assert log_i0(0.0) == pytest.approx(0.0, abs=1e-15)


def test_log_i0_continuous_at_switch():
    step = log_i0(600.001) - log_i0(599.999)
    assert step == pytest.approx(0.002 * (1 - 1 / 1200), abs=1e-8)


def test_follower_shift_known_and_inverse():
    shift = follower_shift(2 * VT_27C, VT_27C)
    assert shift == pytest.approx(np.log(I0_OF_2) * VT_27C, rel=1e-9)
    assert follower_shift(4 * VT_27C, VT_27C) > 2 * shift
    assert amplitude_from_shift(shift, VT_27C) == pytest.approx(2 * VT_27C, rel=1e-9)


def test_no_amplitude_below_zero_shift():
    with pytest.raises(ValueError):
        amplitude_from_shift(-1e-3, VT_27C)
    with pytest.raises(ValueError):
        amplitude_from_shift(float("nan"), VT_27C)


def test_sink_term_known_value():
    assert sink_term(0.08, 0.8, VT_27C) == pytest.approx(VT_27C * np.log(1.1), rel=1e-12)
    assert sink_term(0.0, 0.8, VT_27C) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ValueError):
        sink_term(-0.8, 0.8, VT_27C)


def test_shape_reading_solves_the_sink():
    shift = np.log(I0_OF_2) * VT_27C
    reading = shape_reading(shift, 0.8, VT_27C)
    assert reading == pytest.approx(READING_OF_2, abs=1e-7)
    assert reading + VT_27C * np.log(1 + reading / 0.8) == pytest.approx(shift, abs=1e-12)
    assert shape_reading(0.0, 0.8, VT_27C) == pytest.approx(0.0, abs=1e-12)


def test_law_reading_known_value():
    law = plain_law()
    power = power_for_amplitude(2 * VT_27C)
    assert power == pytest.approx(-9.7047, abs=1e-3)
    assert law.reading(power, 0.8) == pytest.approx(READING_OF_2, abs=2e-7)
    assert law.power_dbm(READING_OF_2, 0.8) == pytest.approx(power, abs=1e-4)


def test_law_catches_factor_two_and_sign():
    power = power_for_amplitude(2 * VT_27C)
    assert plain_law(tap_divider=0.5, tap_match=2.0).reading(power, 0.8) > 0.04
    assert plain_law(tap_divider=0.25, tap_match=2.0).reading(power, 0.8) == pytest.approx(READING_OF_2, abs=2e-7)
    assert plain_law(offset_v=5e-3).reading(power, 0.8) == pytest.approx(READING_OF_2 + 5e-3, abs=2e-7)
    assert plain_law(offset_v=5e-3).power_dbm(READING_OF_2, 0.8) < power - 1
    # the sink term alone is 0.66 mV here, 0.16 dB
    no_sink = plain_law().power_dbm(np.log(I0_OF_2) * VT_27C, 0.8)
    assert no_sink - power == pytest.approx(0.16, abs=0.01)


def test_law_temperature_from_ref():
    law = plain_law()
    assert law.temperature_c(0.7) == pytest.approx(127.0)
    hot = 1.380649e-23 / 1.602176634e-19 * 400.15
    assert law.thermal_voltage(0.7) == pytest.approx(hot, rel=1e-9)
    power = power_for_amplitude(2 * hot)
    reading = law.reading(power, 0.7)
    assert reading + hot * np.log(1 + reading / 0.7) == pytest.approx(np.log(I0_OF_2) * hot, rel=1e-6)


def test_law_rejects_bad_constants():
    with pytest.raises(ValueError):
        plain_law(tap_match=-1.0)
    with pytest.raises(ValueError):
        plain_law(tap_divider=1.2)
    with pytest.raises(ValueError):
        plain_law(dvref_dt_v_per_k=1e-3)
    with pytest.raises(ValueError):
        plain_law(tap_divider="0.5")
    constants = dict(PLAIN)
    del constants["offset_v"]
    with pytest.raises(ValueError):
        Law(constants)


def test_law_file_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        Law.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"generated": "x", "tap_ratio": ')
    with pytest.raises(ValueError):
        Law.load(garbled)
    unsigned = tmp_path / "unsigned.json"
    unsigned.write_text(json.dumps(PLAIN))
    with pytest.raises(ValueError):
        Law.load(unsigned)


def test_committed_law_loads():
    constants = json.loads(LAW_FILE.read_text())
    assert next(iter(constants)) == "generated"
    assert "slope" not in constants and "tap_ratio" not in constants
    law = Law.load()
    assert 0.3 < law.tap_divider < 1 and 0.5 < law.tap_match < 2
    assert -0.05 < law.offset_v < 0.05


LEVELS = np.array([-6.7, -2.7, 1.2, 5.0, 8.5, 11.3])


def test_offset_recovers_a_known_law():
    law = plain_law(offset_v=0.006)
    reading = np.array([law.reading(p, 0.8) for p in LEVELS])
    assert fit_offset(PLAIN, LEVELS, reading) == pytest.approx(0.006, abs=1e-9)

    # a residual that crosses zero at 0 dBm leaves the offset alone, one that does not moves it
    tilt = 1e-3 * LEVELS
    assert fit_offset(PLAIN, LEVELS, reading + tilt) == pytest.approx(0.006, abs=1e-9)
    assert fit_offset(PLAIN, LEVELS, reading + tilt + 2e-3) == pytest.approx(0.008, abs=1e-9)


def test_offset_needs_the_anchor():
    law = plain_law()
    high = LEVELS + 8
    with pytest.raises(ValueError):
        fit_offset(PLAIN, high, [law.reading(p, 0.8) for p in high])
    with pytest.raises(ValueError):
        fit_offset(PLAIN, LEVELS[::-1], [law.reading(p, 0.8) for p in LEVELS[::-1]])
    with pytest.raises(ValueError):
        fit_offset(PLAIN, LEVELS, [law.reading(p, 0.8) for p in LEVELS[:-1]])
    readings = [law.reading(p, 0.8) for p in LEVELS]
    readings[2] = float("nan")
    with pytest.raises(ValueError):
        fit_offset(PLAIN, LEVELS, readings)


# bench post

def test_op1db_known_curve():
    pavs = np.array([-30.0, -25, -20, -15, -10, -5])
    pout = pavs + 20 - np.array([0.0, 0.1, 0.4, 0.8, 1.2, 2.0])
    assert compression.op1db(pavs, pout)[0] == pytest.approx(6.5)


def test_op1db_missing():
    pavs = np.array([-30.0, -25, -20])
    with pytest.raises(ValueError):
        compression.op1db(pavs, pavs + 20 - np.array([0.0, 0.2, 0.5]))


def test_error_picks_worst_in_both_orders():
    pavs = np.array([-30.0, -25, -20, -15, -10, -5])
    pout = pavs + 20 - np.array([0.0, 0.1, 0.4, 0.8, 1.2, 2.0])
    for offsets in ([0.0, 0.0, 0.3, -0.7, 0.0, 0.0], [0.0, 0.0, -0.7, 0.3, 0.0, 0.0]):
        worst, top = detector_bench.error_db(pavs, pout, pout + np.array(offsets))
        assert worst == pytest.approx(0.7)
        assert top == pytest.approx(6.5)


def test_error_needs_low_end():
    pavs = np.array([-20.0, -15, -10, -5])
    pout = pavs + 20 - np.array([0.0, 0.4, 1.2, 2.0])
    with pytest.raises(ValueError):
        detector_bench.error_db(pavs, pout, pout)


def synthetic_run(folder, law, error_db=0.0, vref=0.8, pavs=(-28, -25, -22, -19, -16, -13, -10, -7)):
    f0, ref_cycles, level_cycles = 77e9, 40, 70
    gain, vsat = 10.0, 1.2
    vin = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.array(pavs) / 10))
    vout = gain * vin / (1 + (gain * vin / vsat) ** 4) ** 0.25
    pout = 10 * np.log10(vout ** 2 / 100 / 1e-3)
    cycles = ref_cycles + len(pavs) * level_cycles
    time = np.arange(0, cycles * 52 + 1) / (52 * f0)
    level = np.clip(((time * f0 - ref_cycles) // level_cycles).astype(int), -1, len(pavs) - 1)
    amplitude = np.where(level >= 0, vout[level], 0.0)
    det = vref + np.array([law.reading(p + error_db, vref) for p in pout])
    atest = np.where(level >= 0, det[level], vref)
    lines = ["f0_hz = 77e9", "rload_ohm = 50", f"ref_cycles = {ref_cycles}", f"level_cycles = {level_cycles}",
             f"tap_divider = {law.tap_divider}", f"tap_match = {law.tap_match}"]
    lines += [f"pavs_dbm = {p}" for p in pavs]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    table = np.column_stack([time, amplitude * np.sin(2 * np.pi * f0 * time), atest])
    np.savetxt(folder / "detector.txt", table, header="time vout vatest", comments="")
    return pout


def write_law(folder, law_constants):
    path = folder / "law.json"
    path.write_text(json.dumps({"generated": "by the test", **law_constants}))
    return path


@pytest.mark.parametrize("shift", [0.0, 0.5, -0.8])
def test_bench_reads_known_error(tmp_path, capsys, shift):
    law_path = write_law(tmp_path, PLAIN)
    pout = synthetic_run(tmp_path, Law.load(law_path), error_db=shift)
    run = detector_bench.measure(tmp_path)
    assert run["pout_dbm"] == pytest.approx(pout, abs=0.01)
    detector_bench.main([str(tmp_path), "--law", str(law_path)])
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("error_db = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(abs(shift), abs=0.02)


def test_bench_missing_or_garbled(tmp_path):
    law_path = write_law(tmp_path, PLAIN)
    synthetic_run(tmp_path, Law.load(law_path))
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log.replace("pavs_dbm = -19", "pavs_dbm = nineteen"))
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
    (tmp_path / "run.log").write_text(log.replace("ref_cycles = 40\n", ""))
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
    (tmp_path / "run.log").write_text(log.replace("tap_match = 1.0", "tap_match = nan"))
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "detector.txt").write_text("time vout vatest\n0 0 0.8\n1e-12 zero 0.8\n")
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
    (tmp_path / "detector.txt").unlink()
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(ValueError):
        detector_bench.measure(tmp_path)
