import numpy as np
import pytest

from model.driver import Driver, amplitude_to_dbm, dbm_to_wave
from model.rapp import FitError, Stage, fit


def test_one_db_point_in_closed_form():
    stage = Stage(gain=4.0, vsat=1.2, knee=1.7)
    vout = stage.output_1db()
    vin = vout / stage.gain / 10 ** (-1 / 20)
    assert stage.compression_db(vin) == pytest.approx(1.0, abs=1e-9)
    assert stage.output(vin) == pytest.approx(vout, rel=1e-12)


def test_two_stage_chain_with_known_op1db():
    # a first stage that never compresses leaves the second stage's own 1 dB point
    linear = Stage(gain=3.0, vsat=1e6, knee=2.0)
    second = Stage(gain=5.0, vsat=0.9, knee=1.5)
    pin, pout = Driver(linear, second).op1db()
    assert pout == pytest.approx(float(amplitude_to_dbm(second.output_1db())), abs=1e-6)
    assert pin == pytest.approx(pout - 20 * np.log10(15.0) + 1, abs=1e-6)


def test_two_equal_stages_compress_earlier_than_one():
    stage = Stage(gain=4.0, vsat=1.0, knee=2.0)
    driver = Driver(Stage(gain=4.0, vsat=4.0, knee=2.0), stage)
    _, pout = driver.op1db()
    assert pout < float(amplitude_to_dbm(stage.output_1db()))
    first, second = driver.compression_db(driver.op1db()[0])
    assert first + second == pytest.approx(1.0, abs=1e-6)


def test_fit_recovers_a_known_stage():
    truth = Stage(gain=3.7, vsat=0.82, knee=1.8)
    vin = dbm_to_wave(np.array([-30, -16, -10, -6, -3, 0, 3, 6]))
    stage, residual = fit(vin, truth.output(vin))
    assert stage.gain == pytest.approx(truth.gain, rel=1e-4)
    assert stage.vsat == pytest.approx(truth.vsat, rel=1e-3)
    assert stage.knee == pytest.approx(truth.knee, rel=1e-3)
    assert residual < 1e-4


def test_fit_refuses_a_sweep_that_does_not_compress():
    vin = dbm_to_wave(np.array([-30, -20, -15, -10, -5]))
    with pytest.raises(FitError):
        fit(vin, 3.0 * vin)


@pytest.mark.parametrize("vout", [[0.1, 0.2, np.nan, 0.4, 0.5], [0.1, 0.2, -0.3, 0.4, 0.5], [0.1, 0.2, 0.3]])
def test_fit_refuses_bad_levels(vout):
    vin = np.linspace(0.01, 0.05, len(vout))
    with pytest.raises(FitError):
        fit(vin, np.array(vout))
