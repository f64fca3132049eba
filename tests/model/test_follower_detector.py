import numpy as np
import pytest

from model.detector import Detector, fit_slope
from model.follower import thermal_voltage

VT = thermal_voltage(27.0)


def test_fit_recovers_slope_and_offset():
    truth = Detector(slope=0.62, offset=-0.012, match=1.2, floor=1e-4, vt=VT, vref=0.79)
    amplitude = np.geomspace(0.15, 1.5, 7)
    slope, offset = fit_slope(amplitude, truth.from_collector(amplitude), VT, 0.79)
    assert slope == pytest.approx(truth.slope, rel=1e-4)
    assert offset == pytest.approx(truth.offset, abs=1e-6)


def test_large_drive_reads_near_the_peak():
    detector = Detector(slope=1.0, offset=0.0, match=1.0, floor=0.0, vt=VT, vref=0.79)
    # well above VT the follower's shift is the peak less VT ln(2 pi A / VT) / 2
    amplitude = 40 * VT
    shift = amplitude - 0.5 * VT * np.log(2 * np.pi * amplitude / VT)
    reading = float(detector.from_collector(amplitude))
    assert reading + VT * np.log(1 + reading / 0.79) == pytest.approx(shift, abs=2e-4)


def test_reading_rises_with_power():
    detector = Detector(slope=0.6, offset=-0.01, match=1.2, floor=2e-4, vt=VT, vref=0.79)
    readings = detector.reading(np.arange(-5.0, 12.0, 1.0))
    assert np.all(np.diff(readings) > 0)
    assert 0 < float(detector.floor_db(-5.0)) < 0.1


@pytest.mark.parametrize("amplitude", [[0.1, 0.2], [0.1, -0.2, 0.3], [0.1, np.nan, 0.3]])
def test_fit_refuses_bad_levels(amplitude):
    with pytest.raises(ValueError):
        fit_slope(np.array(amplitude), np.zeros(len(amplitude)), VT, 0.79)
