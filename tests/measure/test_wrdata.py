import numpy as np
import pytest

from measure.wrdata import WrdataError, logged, logged_once, read


TRANSIENT = """ time            vout            isup
 0.00000000e+00  1.00000000e-01  2.00000000e-02 
 1.00000000e-12  2.00000000e-01  2.10000000e-02 
 3.00000000e-12 -1.00000000e-01  2.20000000e-02 
"""


def write(folder, text, name="data.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_real_columns(tmp_path):
    data = read(write(tmp_path, TRANSIENT), ["time", "vout", "isup"])
    assert list(data) == ["time", "vout", "isup"]
    assert np.allclose(data["time"], [0, 1e-12, 3e-12])
    assert np.allclose(data["vout"], [0.1, 0.2, -0.1])
    assert data["isup"].dtype.kind == "f"


def test_complex_pairs_from_ngspice(case):
    # row 77 GHz of the sp case, typed in from the file
    data = read(case("sp") / "sp.txt", ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"])
    row = int(np.argmin(np.abs(data["frequency"] - 77e9)))
    assert data["frequency"][row] == 77e9
    assert data["s_1_1"][row] == pytest.approx(-3.27772119e-01 - 3.61461951e-01j)
    assert data["s_2_1"][row] == pytest.approx(-2.49915269e-02 + 3.50758682e-01j)
    assert data["s_1_2"][row] == pytest.approx(4.14526973e-02 + 8.03651645e-03j)
    assert data["frequency"].size == 150


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0.0 1.0\n 1.0 2.0\n", "wr_vecnames"),
    (" time vout\n 0 1\n", "fewer than two"),
    (" time vout\n 0 1\n 1e-12\n", "fields"),
    (" time vout\n 0 1\n 1e-12 1 2\n", "fields"),
    (" time vout\n 0 1\n 1e-12 1.0.0\n", "not a number"),
    (" time vout\n 0 1\n 1e-12 nan\n", "NaN"),
    (" time vout\n 0 1\n 1e-12 -inf\n", "NaN"),
    (" time vout\n 0 1\n\n 2e-12 1\n", "blank"),
    (" time vout\n 0 1\n 2e-12 1\n 1e-12 1\n", "does not rise"),
    (" time vout\n 0 1\n 0 1\n", "does not rise"),
    (" frequency s_1_1 s_1_1 frequency s_2_1 s_2_1\n 1 0 0 1 0 0\n 2 0 0 2 0 0\n", "wr_singlescale"),
    (" time vout isup vout\n 0 1 2 3\n 1 1 2 3\n", "twice"),
])
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        read(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError, match="no such file"):
        read(tmp_path / "absent.txt")


def test_missing_vector_raises(tmp_path):
    with pytest.raises(WrdataError, match="ic1"):
        read(write(tmp_path, TRANSIENT), ["time", "vout", "ic1"])


def test_log_values(tmp_path):
    path = write(tmp_path, "Circuit: x\npavs_dbm = -30\nother = 2\npavs_dbm = -1.2e+01\n", "run.log")
    assert logged(path, "pavs_dbm") == [-30.0, -12.0]
    assert logged_once(path, "other") == 2.0
    with pytest.raises(WrdataError, match="appears 2 times"):
        logged_once(path, "pavs_dbm")
    with pytest.raises(WrdataError, match="appears 0 times"):
        logged_once(path, "f0_hz")


def test_garbled_log_raises(tmp_path):
    path = write(tmp_path, "f0_hz = 77 GHz\n", "run.log")
    with pytest.raises(WrdataError, match="no number"):
        logged(path, "f0_hz")
    with pytest.raises(WrdataError, match="no such file"):
        logged(tmp_path / "run2.log", "f0_hz")
