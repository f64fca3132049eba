import numpy as np
import pytest

from measure import odd_bench

BANDS = ((1e9, 40e9, 157), (40.05e9, 129.99e9, 1800), (130e9, 150e9, 81))
PARTS = dict(zip(odd_bench.PARTS, BANDS))
NAMES = ["s_1_1", "s_2_1", "s_1_2", "s_2_2", "s_3_3", "s_4_3", "s_3_4", "s_4_4"]


def write(folder, pairs, parts=PARTS):
    """Write the deck's three sweeps, each pair of ports holding a constant two-port."""
    for name, (low, high, points) in parts.items():
        frequency = np.linspace(low, high, points)
        header = ["frequency"]
        columns = [frequency]
        for vector in NAMES:
            port = {"1": "side", "2": "side", "3": "stacked", "4": "stacked"}[vector[2]]
            s11, s12, s21, s22 = pairs[port]
            a, b = vector[2], vector[4]
            first = a in "13"
            value = {(True, True): s11, (False, False): s22, (False, True): s21, (True, False): s12}[
                (first, b in "13")]
            header += [vector, vector]
            columns += [np.full(points, np.real(value)), np.full(points, np.imag(value))]
        table = np.column_stack(columns)
        lines = [" ".join(header)] + [" ".join(f"{x:.10e}" for x in row) for row in table]
        (folder / name).write_text("\n".join(lines) + "\n")


# k = 1.65625 and B1 = 1.1575; k = -0.29195 and B1 = 0.9639 (worked in test_rf)
STABLE = (0.5, 0.1, 2.0, 0.3)
UNSTABLE = (0.9, 0.2, 5.0, 0.9)


def test_worst_pair_sets_the_figures(tmp_path, post):
    write(tmp_path, {"side": STABLE, "stacked": UNSTABLE})
    code, figures, _ = post("measure.odd_bench", tmp_path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(-0.29195, abs=1e-4)
    assert figures["b1_min"] == pytest.approx(0.9639, abs=1e-4)
    assert figures["k_side"] == pytest.approx(1.65625, abs=1e-4)
    assert figures["k_stacked"] == pytest.approx(-0.29195, abs=1e-4)


def test_pairs_swapped_give_the_same_worst(tmp_path, post):
    write(tmp_path, {"side": UNSTABLE, "stacked": STABLE})
    code, figures, _ = post("measure.odd_bench", tmp_path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(-0.29195, abs=1e-4)


def test_coarse_band_sweep_fails(tmp_path, post):
    coarse = dict(PARTS)
    coarse[odd_bench.PARTS[1]] = (40.25e9, 129.75e9, 359)
    write(tmp_path, {"side": STABLE, "stacked": STABLE}, coarse)
    code, figures, error = post("measure.odd_bench", tmp_path)
    assert code != 0 and not figures
    assert "step" in error


def test_missing_part_fails(tmp_path, post):
    write(tmp_path, {"side": STABLE, "stacked": STABLE})
    (tmp_path / odd_bench.PARTS[2]).unlink()
    code, figures, error = post("measure.odd_bench", tmp_path)
    assert code != 0 and not figures
    assert "no such file" in error
