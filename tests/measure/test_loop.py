import numpy as np
import pytest

from measure.loop import LoopError, insert_probe, judge, locate, loop_gain, phase_margin, read_wrdata

FREQ = np.logspace(3, 11, 401)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def exact_margin(gain, pole1, pole2):
    # bisection on the closed form, independent of the sampled sweep
    low, high = 1e3, 1e11
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    crossing = np.sqrt(low * high)
    margin = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    return margin, crossing


@pytest.mark.parametrize("pole2", [2e8, 1e9, 5e9])
def test_two_pole_margin(pole2):
    margin, crossing = phase_margin(FREQ, two_pole(FREQ, 1e3, 1e6, pole2))
    expected, expected_crossing = exact_margin(1e3, 1e6, pole2)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_margin_values_differ_by_pole():
    # 45 degrees with the second pole at the crossing, about 76 with it four times higher
    near, _ = phase_margin(FREQ, two_pole(FREQ, 1e3, 1e6, 1e9))
    far, _ = phase_margin(FREQ, two_pole(FREQ, 1e3, 1e6, 4e9))
    assert 44 < near < 53
    assert 72 < far < 80


def test_least_margin_over_several_crossings():
    # a resonance near 5 GHz lifts the gain above one again after a healthy first crossing
    s = 1j * FREQ
    resonance = 1 + 1 / (1 - (FREQ / 5e9) ** 2 + s / 5e9 / 20)
    gain = two_pole(FREQ, 1e3, 1e6, 1e10) * resonance / 2
    first, first_crossing = phase_margin(FREQ[FREQ < 3e9], gain[FREQ < 3e9])
    margin, crossing = phase_margin(FREQ, gain)
    assert first > 70 and first_crossing < 2e9
    assert margin < 0 and crossing > 3e9


def test_tian_return_ratio_with_loading():
    # inverting amplifier of gain 10, output resistance 300 ohm, input 1 kohm
    gain, r_out, r_in = 10.0, 300.0, 1000.0
    expected = gain * r_in / (r_in + r_out)

    # probe plus side at the amplifier output
    vx_v, vy_v = np.linalg.solve([[1, -1], [1 / r_out, gain / r_out + 1 / r_in]], [1, 0])
    vx_i = 1 / ((1 + gain) / r_out + 1 / r_in)
    result = loop_gain([vx_v], [vy_v / r_in], [vx_i], [vx_i / r_in])
    assert result[0].real == pytest.approx(expected, rel=1e-9)

    # probe plus side at the amplifier input
    vx_v, vy_v = np.linalg.solve([[-1, 1], [1 / r_out, gain / r_out + 1 / r_in]], [1, 0])
    vy_i = 1 / ((1 + gain) / r_out + 1 / r_in)
    result = loop_gain([vy_v], [-vy_v / r_in], [vy_i], [1 - vy_i / r_in])
    assert result[0].real == pytest.approx(expected, rel=1e-9)


def test_tian_ideal_loop_is_exact():
    gain = two_pole(FREQ, 1e3, 1e6, 1e9)
    vx_volt = gain / (1 + gain)
    result = loop_gain(vx_volt, np.zeros_like(FREQ), np.zeros_like(FREQ), np.zeros_like(FREQ))
    assert np.allclose(result, gain, rtol=1e-9)


def test_no_crossing_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e6, 1e9))


def test_loop_under_one_is_judged_by_its_peak():
    margin, crossing, peak = judge(FREQ, two_pole(FREQ, 0.5, 1e6, 1e9))
    assert margin is None and crossing is None
    assert peak == pytest.approx(0.5, rel=1e-3)


def test_loop_over_one_is_judged_by_its_margin():
    gain = two_pole(FREQ, 1e3, 1e6, 1e9)
    margin, crossing, peak = judge(FREQ, gain)
    assert (margin, crossing) == pytest.approx(phase_margin(FREQ, gain))
    assert peak == pytest.approx(1e3, rel=1e-3)


def test_broken_loop_is_not_judged_small():
    gain = two_pole(FREQ, 0.5, 1e6, 1e9)
    gain[3] = np.nan
    with pytest.raises(LoopError):
        judge(FREQ, gain)


def test_gain_above_one_at_top_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQ, two_pole(FREQ, 1e12, 1e6, 1e9))


def test_positive_feedback_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQ, -two_pole(FREQ, 1e3, 1e6, 1e9))


def test_bad_vectors_fail():
    gain = two_pole(FREQ, 1e3, 1e6, 1e9)
    with pytest.raises(LoopError):
        phase_margin(FREQ[::-1], gain)
    with pytest.raises(LoopError):
        phase_margin(FREQ[:-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(LoopError):
        phase_margin(FREQ, broken)
    with pytest.raises(LoopError):
        loop_gain([1, 2], [1], [1, 2], [1, 2])


def write_table(path, rows):
    header = " frequency v(a) v(a) i(b) i(b)\n"
    path.write_text(header + "".join(" ".join(str(x) for x in row) + "\n" for row in rows))


def test_read_wrdata(tmp_path):
    table = tmp_path / "good.txt"
    write_table(table, [[1e3, 1, 2, 3, 4], [2e3, 5, 6, 7, 8]])
    freq, (first, second) = read_wrdata(table, 2)
    assert list(freq) == [1e3, 2e3]
    assert first[1] == 5 + 6j
    assert second[0] == 3 + 4j


@pytest.mark.parametrize("rows", [
    [[1e3, 1, 2, 3, 4], [2e3, 5, 6, 7]],
    [[1e3, 1, 2, 3, 4], [2e3, 5, "x", 7, 8]],
    [[1e3, 1, 2, 3, 4], [2e3, 5, "nan", 7, 8]],
    [],
])
def test_read_wrdata_garbled(tmp_path, rows):
    table = tmp_path / "bad.txt"
    write_table(table, rows)
    with pytest.raises(LoopError):
        read_wrdata(table, 2)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(LoopError):
        read_wrdata(tmp_path / "absent.txt", 2)


NETLIST = """.subckt other A B
xqr A B 0 0 npn13G2 Nx=1
.ends other
.subckt bias_mirror IREF VB1 VB2 VCC GND
xqr RC RB GND GND npn13G2 Nx=1   $ reference unit
xrr1 VB1 RB GND rhigh w=0.5u l=64u
.ends bias_mirror
"""


def test_insert_probe():
    text, cut = insert_probe(NETLIST, "bias_mirror", "xqr", 1, "tian0")
    lines = text.splitlines()
    assert cut == "rb_tian0"
    assert "xqr RC rb_tian0 GND GND npn13G2 Nx=1" in lines
    assert "vtian0 RB rb_tian0 dc 0 ac 0" in lines
    assert "itian0 0 RB dc 0 ac 0" in lines
    assert "xqr A B 0 0 npn13G2 Nx=1" in lines
    assert "xrr1 VB1 RB GND rhigh w=0.5u l=64u" in lines


@pytest.mark.parametrize("subckt, device", [("bias_cascode", "xqs"), ("bias_mirror", "xqs")])
def test_insert_probe_missing(subckt, device):
    with pytest.raises(LoopError):
        insert_probe(NETLIST, subckt, device, 1, "tian0")


FLAT = """.subckt pa_core B1 C2 IREF VCC GND
Xmirror_xqc IREF n12 mirror_rc GND npn13G2 nx=1
Xcas1_xqs CAS1 cas1_g GND GND npn13G2 nx=2
.ends pa_core
"""


def test_locate_in_a_schematic_and_in_a_flat_extraction():
    assert locate(NETLIST, "bias_mirror", "xmirror", "xqr") == ("bias_mirror", "xqr", ".xmirror")
    assert locate(FLAT, "bias_mirror", "xmirror", "xqc") == ("pa_core", "xmirror_xqc", "")
    assert locate(FLAT, "bias_cascode", "xcas1", "xqs") == ("pa_core", "xcas1_xqs", "")


def test_insert_probe_in_a_flat_extraction():
    text, cut = insert_probe(FLAT, *locate(FLAT, "bias_mirror", "xmirror", "xqc")[:2], 0, "tian0")
    lines = text.splitlines()
    assert cut == "iref_tian0"
    assert "Xmirror_xqc iref_tian0 n12 mirror_rc GND npn13G2 nx=1" in lines
    assert "vtian0 IREF iref_tian0 dc 0 ac 0" in lines


def test_flat_extraction_without_the_device_fails():
    where, device, _ = locate(FLAT, "bias_cascode", "xcas2", "xqs")
    with pytest.raises(LoopError):
        insert_probe(FLAT, where, device, 1, "tian0")
