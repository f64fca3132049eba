import numpy as np
import pytest

from measure import rf


# S11, S12, S21, S22 with k and B1 worked by hand:
#   delta = S11 S22 - S12 S21, k = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)
#   B1 = 1 + |S11|^2 - |S22|^2 - |delta|^2
HAND = [
    # delta = 0.15 - 0.2 = -0.05, k = 0.6625 / 0.4
    ((0.5, 0.1, 2.0, 0.3), 1.65625, 1.1575, 0.8375),
    # delta = 0.18j - 0.24 - 0.15j = -0.24 + 0.03j, |delta|^2 = 0.0585, k = 0.4485 / 0.3
    ((0.3 + 0.4j, 0.05j, 3.0, 0.6j), 1.495, 0.8315, 1.0515),
    # delta = 0.81 - 1 = -0.19, k = -0.5839 / 2
    ((0.9, 0.2, 5.0, 0.9), -0.29195, 0.9639, 0.9639),
    # series 50 ohm between 50 ohm ports: S11 = 1/3, S21 = 2/3, delta = -1/3
    ((1 / 3, 2 / 3, 2 / 3, 1 / 3), 1.0, 8 / 9, 8 / 9),
]


@pytest.mark.parametrize("s, k, b1, b1_swapped", HAND)
def test_hand_two_ports_with_ports_swapped(s, k, b1, b1_swapped):
    s11, s12, s21, s22 = s
    assert rf.rollett_k(s11, s12, s21, s22) == pytest.approx(k, abs=1e-12)
    assert rf.b1(s11, s12, s21, s22) == pytest.approx(b1, abs=1e-12)

    assert rf.rollett_k(s22, s21, s12, s11) == pytest.approx(k, abs=1e-12)
    assert rf.b1(s22, s21, s12, s11) == pytest.approx(b1_swapped, abs=1e-12)


def test_unilateral_k_raises():
    with pytest.raises(ValueError):
        rf.rollett_k(0.5, 0.0, 2.0, 0.5)


def test_db_at_interpolates_in_db():
    frequency = np.array([1e9, 2e9, 3e9])
    s21 = np.array([1.0, 10.0, 0.1j])
    assert rf.db_at(frequency, s21, 1.5e9) == pytest.approx(10.0)
    assert rf.db_at(frequency, s21, 2.5e9) == pytest.approx(0.0)
    assert rf.db_at(frequency, s21, 3e9) == pytest.approx(-20.0)
    with pytest.raises(ValueError, match="outside"):
        rf.db_at(frequency, s21, 3.5e9)
    with pytest.raises(ValueError, match="outside"):
        rf.db_at(frequency, s21, 0.5e9)


def test_max_db_holds_to_band():
    frequency = np.array([74e9, 75e9, 76e9, 77e9, 78e9, 79e9])
    s11 = 10 ** (np.array([-2.0, -4.0, -12.0, -10.0, -11.0, -3.0]) / 20)
    assert rf.max_db(frequency, s11, 76e9, 78e9) == pytest.approx(-10.0)
    assert rf.max_db(frequency, s11, 75.5e9, 78e9) == pytest.approx(-8.0)
    with pytest.raises(ValueError):
        rf.max_db(frequency, s11, 76e9, 80e9)
    with pytest.raises(ValueError):
        rf.max_db(frequency, s11, 78e9, 76e9)


def test_stability_takes_least_inside_band():
    frequency = np.array([0.5e9, 1e9, 2e9, 3e9])
    s11 = np.array([0.9, 0.5, 0.3 + 0.4j, 0.5])
    s12 = np.array([0.2, 0.1, 0.05j, 0.1])
    s21 = np.array([5.0, 2.0, 3.0, 2.0])
    s22 = np.array([0.9, 0.3, 0.6j, 0.3])
    k_min, b1_min = rf.stability(frequency, s11, s12, s21, s22, 1e9, 3e9)
    assert k_min == pytest.approx(1.495)
    assert b1_min == pytest.approx(0.8315)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_stability_picks_each_worst_in_either_order(order):
    # HAND[1] has the lower B1, HAND[2] the lower k
    rows = [HAND[i][0] for i in order]
    s11, s12, s21, s22 = (np.array([row[n] for row in rows]) for n in range(4))
    k_min, b1_min = rf.stability(np.array([1e9, 2e9]), s11, s12, s21, s22, 1e9, 2e9)
    assert k_min == pytest.approx(-0.29195)
    assert b1_min == pytest.approx(0.8315)


def test_largest_step_spans_the_band():
    frequency = np.array([1.0, 2.0, 2.5, 4.0, 4.2, 6.2]) * 1e9
    assert rf.largest_step(frequency, 2e9, 4.2e9) == pytest.approx(1.5e9)
    assert rf.largest_step(frequency, 4.2e9, 6.2e9) == pytest.approx(2.0e9)
    assert rf.largest_step(frequency, 2.1e9, 2.4e9) == pytest.approx(0.5e9)
    assert rf.largest_step(frequency, 4.1e9, 4.3e9) == pytest.approx(2.0e9)
    with pytest.raises(ValueError, match="outside"):
        rf.largest_step(frequency, 0.5e9, 2e9)
    with pytest.raises(ValueError, match="no gap"):
        rf.largest_step(frequency, 2.5e9, 2.5e9)


def nodal_s(frequency):
    # the sp case by hand: rs 20 from port 1 to a, 100 fF from a to ground, 5 fF from a to
    # the output, 20 mS from a into the output, 100 ohm on the output
    w = 2 * np.pi * frequency
    y = np.zeros((3, 3), dtype=complex)

    def branch(i, j, admittance):
        for node in (i, j):
            if node is not None:
                y[node, node] += admittance
        if i is not None and j is not None:
            y[i, j] -= admittance
            y[j, i] -= admittance

    branch(0, 1, 1 / 20)
    branch(1, None, 1j * w * 100e-15)
    branch(2, None, 1 / 100)
    branch(1, 2, 1j * w * 5e-15)
    y[2, 1] += 20e-3

    ports, inner = [0, 2], [1]
    reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.inv(
        y[np.ix_(inner, inner)]) @ y[np.ix_(inner, ports)]
    return (np.eye(2) - 50 * reduced) @ np.linalg.inv(np.eye(2) + 50 * reduced)


PARTS = ("sp_low.txt", "sp_band.txt", "sp_high.txt")


def copy_case(case, folder, edit=None):
    """The sp case's sweeps in a folder of their own, one part passed through edit(name, lines)."""
    for name in PARTS:
        lines = (case("sp") / name).read_text().splitlines()
        if edit is not None:
            lines = edit(name, lines)
        if lines is not None:
            (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def test_sp_bench_on_ngspice_case(post, case):
    code, figures, error = post("measure.sp_bench", case("sp"))
    assert code == 0, error

    s77 = nodal_s(77e9)
    assert figures["s21_db"] == pytest.approx(20 * np.log10(abs(s77[1, 0])), abs=1e-4)
    s11_band = max(20 * np.log10(abs(nodal_s(f)[0, 0])) for f in np.arange(76e9, 78.01e9, 50e6))
    assert figures["s11_max_db"] == pytest.approx(s11_band, abs=1e-4)

    # every point of the three sweeps, 1 to 150 GHz
    sweep = np.concatenate([np.linspace(1e9, 60e9, 237), np.linspace(60.05e9, 94.95e9, 699),
                            np.linspace(95e9, 150e9, 221)])
    k, b1 = [], []
    for f in sweep:
        s = nodal_s(f)
        delta = abs(np.linalg.det(s)) ** 2
        k.append((1 - abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 + delta) / (2 * abs(s[0, 1] * s[1, 0])))
        b1.append(1 + abs(s[0, 0]) ** 2 - abs(s[1, 1]) ** 2 - delta)
    assert figures["k_min"] == pytest.approx(min(k), rel=1e-5)
    assert figures["b1_min"] == pytest.approx(min(b1), rel=1e-5)


def test_sp_bench_fails_on_short_sweep(post, tmp_path, case):
    copy_case(case, tmp_path, lambda name, lines: lines[:100] if name == "sp_high.txt" else lines)
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures
    assert "outside the data" in error


def test_sp_bench_fails_on_coarse_band(post, tmp_path, case):
    # every other point of the 50 MHz sweep leaves 100 MHz steps
    copy_case(case, tmp_path, lambda name, lines: lines[:1] + lines[1::2] if name == "sp_band.txt" else lines)
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures
    assert "step of 1e+08 Hz from 6e+10" in error


def test_sp_bench_fails_on_overlapping_sweeps(post, tmp_path, case):
    band = (case("sp") / "sp_band.txt").read_text().splitlines()
    copy_case(case, tmp_path, lambda name, lines: lines + band[1:3] if name == "sp_low.txt" else lines)
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures
    assert "sp_band.txt: starts at" in error


def test_sp_bench_fails_on_garbled_or_missing_file(post, tmp_path, case):
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures and "no such file" in error

    copy_case(case, tmp_path, lambda name, lines: None if name == "sp_band.txt" else lines)
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures and "sp_band.txt: no such file" in error

    def garble(name, lines):
        if name == "sp_band.txt":
            lines[50] = lines[50][:40]
        return lines

    copy_case(case, tmp_path, garble)
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and not figures and "fields" in error


def test_sp_bench_needs_all_four_parameters(post, tmp_path, case):
    copy_case(case, tmp_path, lambda name, lines: [" ".join(line.split()[:7]) for line in lines])
    code, figures, error = post("measure.sp_bench", tmp_path)
    assert code != 0 and "s_2_2" in error
