import shutil

import numpy as np
import pytest

from conftest import CASES, run_deck
from measure import compress_bench

F0 = 77e9
LEVELS = np.array([-30.0, -16.0, -12.0, -6.0])
TAU2_CYCLES = 0.35e-9 * F0


@pytest.fixture(scope="session")
def deck(tmp_path_factory):
    """Run the compress case deck with its parameter line replaced, once a session for each line."""
    made = {}

    def run(parameters="settle=100 window=40 tail=0"):
        if parameters not in made:
            folder = tmp_path_factory.mktemp("compress")
            text = (CASES / "compress" / "compress.sp").read_text()
            assert ".param settle=100 window=40 tail=0\n" in text
            text = text.replace(".param settle=100 window=40 tail=0\n", f".param {parameters}\n")
            (folder / "compress.sp").write_text(text)
            run_deck(folder, "compress.sp")
            made[parameters] = folder
        return made[parameters]

    return run


def copy(folder, tmp_path):
    shutil.copytree(folder, tmp_path, dirs_exist_ok=True)
    return tmp_path


# per-cycle means and drift

def test_cycle_means_on_uneven_steps():
    steps = np.random.default_rng(3).uniform(0.05e-12, 0.4e-12, 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = 2.0 + 0.01 * np.floor(time * F0) + 0.5 * np.sin(2 * np.pi * F0 * time)
    means = compress_bench.cycle_means(time, wave, F0, 3 / F0, 10)
    assert means == pytest.approx(2.0 + 0.01 * np.arange(3, 13), abs=2e-4)


def test_cycle_means_refuse_cycles_outside_the_record():
    time = np.arange(401) / (40 * F0)
    with pytest.raises(ValueError):
        compress_bench.cycle_means(time, np.ones_like(time), F0, 2 / F0, 9)


@pytest.mark.parametrize("change", [0.02, -0.02, 0.005])
def test_line_drift_of_a_ramp(change):
    cycles = np.arange(40)
    means = 24e-3 * (1 + change * (cycles - 19.5) / 40)
    assert compress_bench.line_drift(means) == pytest.approx(100 * change, rel=1e-6)


# bias time constant

@pytest.mark.parametrize("tau", [8.0, TAU2_CYCLES, 115.0])
@pytest.mark.parametrize("taus_long", [3, 6])
def test_time_constant_of_an_exponential(tau, taus_long):
    cycles = np.arange(int(taus_long * tau) + 40)
    means = 24e-3 * (1 + 0.1 * np.exp(-(cycles + 0.5) / tau))
    assert compress_bench.time_constant(means, 40) == pytest.approx(tau, rel=1e-3)


def test_time_constant_of_a_rising_current():
    cycles = np.arange(385)
    means = 9e-3 * (1 - 0.2 * np.exp(-cycles / 115.0))
    assert compress_bench.time_constant(means, 40) == pytest.approx(115.0, rel=1e-3)


def test_time_constant_reads_the_slow_tail_past_a_fast_start():
    cycles = np.arange(500)
    noise = np.random.default_rng(5).normal(0, 2e-5, cycles.size)
    means = 24e-3 * (1 + 0.08 * np.exp(-cycles / 115.0) + 0.04 * np.exp(-cycles / 5.0) + noise)
    assert compress_bench.time_constant(means, 40) == pytest.approx(115.0, rel=0.08)


def test_time_constant_of_a_ramp_is_longer_than_its_record():
    means = 24e-3 * (1 - 1e-4 * np.arange(200))
    assert compress_bench.time_constant(means, 40) > 2000


def test_time_constant_of_a_still_current_is_zero():
    assert compress_bench.time_constant(np.full(140, 24e-3), 40) == 0.0


def test_time_constant_refuses_a_trace_shorter_than_its_window():
    with pytest.raises(ValueError):
        compress_bench.time_constant(np.ones(30), 40)


# worst of the probes, levels and stages

def record(cycles=40, **columns):
    time = np.arange(32 * cycles + 1) / (32 * F0)
    tone = np.sin(2 * np.pi * F0 * time)
    data = {"time": time, "vout": 0.5 * tone, "isup": np.full_like(time, 0.04), "vsup": np.full_like(time, 2.5),
            "pref": np.full_like(time, 1e-3), "ic1": np.full_like(time, 9e-3), "ic2": np.full_like(time, 24e-3)}
    for name, offset in columns.items():
        data[name] = offset + 0.1 * tone
    return data


@pytest.mark.parametrize("stage2, expected", [
    ({"vce2_1": 1.2, "vce2_2": 1.0, "vce2_3": 1.1, "vce2_4": 1.0}, 1.3),
    ({"vce2_1": 1.0, "vce2_2": 1.0, "vce2_3": 1.1, "vce2_4": 1.2}, 1.3),
    ({"vce2_1": 0.7, "vce2_2": 0.6, "vce2_3": 0.8, "vce2_4": 0.7}, 1.0),
    ({"vce2": 1.25}, 1.35),
])
def test_vce_peak_is_the_worst_of_stage1_and_every_cluster(stage2, expected):
    data = record(vce1=0.9, vcb1=1.0, vcb2_1=1.5, **stage2)
    figures = compress_bench.window_figures(data, F0, 50, 40)
    assert figures["vce_v"] == pytest.approx(expected, abs=1e-3)
    assert figures["vcb_v"] == pytest.approx(1.6, abs=1e-3)


@pytest.mark.parametrize("clusters, expected", [((2.1, 1.8), 2.2), ((1.8, 2.1), 2.2), ((0.5, 0.6), 1.4)])
def test_vcb_peak_is_the_worst_of_stage1_and_every_cluster(clusters, expected):
    data = record(vce1=0.9, vcb1=1.3, vce2_1=1.0, vcb2_1=clusters[0], vcb2_2=clusters[1])
    assert compress_bench.window_figures(data, F0, 50, 40)["vcb_v"] == pytest.approx(expected, abs=1e-3)


def test_a_record_without_stage2_probes_fails():
    with pytest.raises(ValueError, match="vce2"):
        compress_bench.window_figures(record(vce1=0.9, vcb1=1.0, vcb2_1=1.5), F0, 50, 40)


def test_output_drift_between_the_halves_of_the_window():
    data = record(vce1=0.9, vcb1=1.0, vce2=1.0, vcb2=1.5)
    data["vout"] = np.where(data["time"] > 20 / F0, 1.05, 1.0) * np.sin(2 * np.pi * F0 * data["time"])
    figures = compress_bench.window_figures(data, F0, 50, 40)
    assert figures["drift_db"] == pytest.approx(20 * np.log10(1.05), abs=0.01)
    data["vout"] = data["vout"][::-1] * -1
    assert compress_bench.window_figures(data, F0, 50, 40)["drift_db"] == pytest.approx(-20 * np.log10(1.05), abs=0.01)


def level(tau1=0.0, tau2=0.0, drift1=0.0, drift2=0.0, drift_db=0.0):
    return {"tau1_cycles": tau1, "tau2_cycles": tau2, "drift1_pct": drift1, "drift2_pct": drift2, "drift_db": drift_db}


@pytest.mark.parametrize("levels, expected", [
    ([level(10, 20), level(30, 5), level(0, 60)], 60),
    ([level(60, 0), level(30, 5), level(10, 20)], 60),
    ([level(10, 20), level(30, 5), level(0, 0)], 30),
])
def test_bias_time_constant_is_the_worst_up_to_op1db(levels, expected):
    # a fourth level past OP1dB takes no part
    levels = levels + [level(500, 500, 5.0, 5.0, 1.0)]
    reasons, tau = compress_bench.unsettled(LEVELS, levels, 2, settle=200)
    assert tau == expected and not reasons


@pytest.mark.parametrize("settle, settled", [(180, True), (179, False)])
def test_settle_must_cover_three_time_constants(settle, settled):
    reasons, _ = compress_bench.unsettled(LEVELS, [level(10, 20), level(60, 5), level(0, 0)], 2, settle)
    assert (not reasons) == settled
    if not settled:
        assert "-16 dBm" in reasons[0]


@pytest.mark.parametrize("levels, text", [
    ([level(drift1=0.5), level(drift1=-1.2), level(drift1=0.9)], "stage 1 current drifts 1.20% at -16 dBm"),
    ([level(drift2=-0.2), level(drift2=0.3), level(drift2=1.5)], "stage 2 current drifts 1.50% at -12 dBm"),
    ([level(drift2=1.5), level(drift2=0.3), level(drift2=-0.2)], "stage 2 current drifts 1.50% at -30 dBm"),
    ([level(drift_db=0.01), level(drift_db=-0.07), level(drift_db=0.02)], "output drifts 0.070 dB at -16 dBm"),
    ([level(drift_db=0.06), level(drift_db=-0.04), level(drift_db=0.02)], "output drifts 0.060 dB at -30 dBm"),
])
def test_drift_up_to_op1db_withholds_the_figure(levels, text):
    reasons, _ = compress_bench.unsettled(LEVELS, levels + [level()], 2, settle=200)
    assert reasons == [text]


def test_each_level_is_held_to_its_own_settling_count():
    # the second level settled for 300 cycles, enough for its 90, the third for 60, short of its 30
    levels = [dict(level(10, 20), settle_cycles=60), dict(level(90, 5), settle_cycles=300),
              dict(level(0, 30), settle_cycles=60), level(500, 500)]
    reasons, tau = compress_bench.unsettled(LEVELS, levels, 2)
    assert reasons == ["settle of 60 cycles is under 3 time constants of 30.0 cycles (-12 dBm)"] and tau == 30
    levels[2]["settle_cycles"] = 90
    assert compress_bench.unsettled(LEVELS, levels, 2) == ([], 90)


def test_a_level_needs_a_settling_count():
    with pytest.raises(ValueError):
        compress_bench.unsettled(LEVELS, [level(), level(), level(), level()], 2)


def test_drift_within_limits_and_past_op1db_passes():
    levels = [level(drift1=-0.99, drift2=0.99, drift_db=-0.049)] * 3 + [level(drift2=4.0, drift_db=0.5)]
    assert compress_bench.unsettled(LEVELS, levels, 2, settle=200) == ([], 0.0)


# post script on the case deck

def expected_compress():
    # the tanh stage of cases/compress: 20 dB of voltage gain into 1 V, output on 50 ohm
    drive = 10 * np.sqrt(0.1 * 10 ** (LEVELS / 10))
    phase = 2 * np.pi * (np.arange(20000) + 0.5) / 20000
    fundamental = np.array([2 * np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)) for x in drive])
    pout_w = fundamental ** 2 / 100
    pout_dbm = 10 * np.log10(pout_w / 1e-3)
    pdc_w = 2.5 * (0.04 + 0.02 * np.tanh(drive) ** 2) + 1.8e-3

    gain = pout_dbm - LEVELS
    compressed = gain[0] - gain
    assert compressed[1] < 1 < compressed[2] < compressed[3]
    fraction = (1 - compressed[1]) / (compressed[2] - compressed[1])

    # the case's stage 2 current over the 40 cycles after a settle of 100, at the worst level up to OP1dB
    share = np.tanh(drive[2]) ** 2
    cycles = np.arange(100, 140)
    tau = TAU2_CYCLES
    means = 24e-3 * (1 - 0.1 * share * tau * (np.exp(-cycles / tau) - np.exp(-(cycles + 1) / tau)))
    slope = np.polyfit(cycles, means, 1)[0]
    means1 = 9e-3 * (1 + 0.05 * share * np.exp(-(cycles + 0.5) / (0.2e-9 * F0)))
    slope1 = np.polyfit(cycles, means1, 1)[0]
    return {
        "op1db_dbm": pout_dbm[1] + fraction * (pout_dbm[2] - pout_dbm[1]),
        "psat_dbm": pout_dbm[3],
        "psat_slope_db_per_db": (pout_dbm[3] - pout_dbm[2]) / (LEVELS[3] - LEVELS[2]),
        "pae_peak_pct": max(100 * (pout_w - 1e-3 * 10 ** (LEVELS / 10)) / pdc_w),
        "pdc_mw": 1e3 * (pdc_w[1] + fraction * (pdc_w[2] - pdc_w[1])),
        "vce_peak_v": 0.9 + np.tanh(drive[2]),
        "vcb_peak_v": 1.6 + np.tanh(drive[2]),
        "gain_ss_db": gain[0],
        "idle_stage1_ma": 9.0,
        "idle_stage2_ma": 24.0,
        "bias_tau_cycles": tau,
        "bias_tau_ns": 0.35,
        "drift_stage1_pct": abs(100 * slope1 * 40 / means1.mean()),
        "drift_stage2_pct": abs(100 * slope * 40 / means.mean()),
        "drift_db": 0.0,
        "settle_longest_cycles": 100,
    }


def test_compress_bench_on_the_case_deck(post, deck):
    code, figures, error = post("measure.compress_bench", deck())
    assert code == 0, error
    expected = expected_compress()
    assert set(figures) == set(expected)

    # 32 steps a cycle in the case files read about 0.03 dB low
    for name in ("op1db_dbm", "psat_dbm", "gain_ss_db", "psat_slope_db_per_db"):
        assert figures[name] == pytest.approx(expected[name], abs=0.05), name
    assert figures["pae_peak_pct"] == pytest.approx(expected["pae_peak_pct"], rel=0.01)
    for name in ("pdc_mw", "vce_peak_v", "vcb_peak_v", "idle_stage1_ma"):
        assert figures[name] == pytest.approx(expected[name], rel=2e-3), name

    assert figures["idle_stage2_ma"] == pytest.approx(24.0, rel=2e-3)
    for name in ("bias_tau_cycles", "bias_tau_ns", "drift_stage2_pct"):
        assert figures[name] == pytest.approx(expected[name], rel=0.03), name
    assert figures["drift_stage1_pct"] == pytest.approx(expected["drift_stage1_pct"], rel=0.1)
    assert figures["drift_stage2_pct"] > 10 * figures["drift_stage1_pct"]
    assert figures["drift_db"] < 0.005


def test_short_settle_withholds_op1db(post, deck):
    # 40 cycles are under three of stage 2's 26.95
    code, figures, error = post("measure.compress_bench", deck("settle=40 window=40 tail=0"))
    assert code == 0, error
    assert "op1db_dbm" not in figures and "withheld" in error and "under 3 time constants" in error
    assert figures["bias_tau_cycles"] == pytest.approx(TAU2_CYCLES, rel=0.05)
    assert {"vce_peak_v", "vcb_peak_v", "pdc_mw", "psat_dbm", "pae_peak_pct", "idle_stage1_ma"} <= set(figures)


def test_tail_gives_the_steady_window(post, deck):
    code, figures, error = post("measure.compress_bench", deck("settle=100 window=40 tail=200"))
    assert code == 0, error
    settled = post("measure.compress_bench", deck())[1]
    assert figures["steady_gap_ns"] == pytest.approx(160 / 77, rel=1e-6)
    assert figures["steady_op1db_dbm"] == pytest.approx(settled["op1db_dbm"], abs=0.01)
    assert figures["steady_pdc_mw"] == pytest.approx(settled["pdc_mw"], rel=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(settled["op1db_dbm"], abs=1e-3)
    assert "steady_op1db_dbm" not in settled


def test_a_record_past_its_count_is_cut(post, tmp_path, deck):
    # a deck that stops a level at its count leaves less than a step beyond it
    folder = copy(deck(), tmp_path)
    path = folder / "compress3.txt"
    lines = path.read_text().splitlines()
    last = [float(word) for word in lines[-1].split()]
    last[0] += 0.01 / F0
    path.write_text("\n".join(lines + [" ".join(f"{value:.10e}" for value in last)]) + "\n")
    code, figures, error = post("measure.compress_bench", folder)
    assert code == 0, error
    assert figures["op1db_dbm"] == pytest.approx(post("measure.compress_bench", deck())[1]["op1db_dbm"], abs=1e-6)


@pytest.mark.parametrize("fault", ["missing level", "extra level", "falling levels", "no compression",
                                   "missing vector", "no f0", "no settle", "garbled settle", "level length",
                                   "short record", "no cluster probe", "odd window", "one settle missing",
                                   "long record"])
def test_compress_bench_fails(post, tmp_path, fault, deck):
    folder = copy(deck(), tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    if fault == "missing level":
        (folder / "compress3.txt").unlink()
    elif fault == "extra level":
        shutil.copy(folder / "compress4.txt", folder / "compress5.txt")
    elif fault == "falling levels":
        log.write_text(text.replace("pavs_dbm = -12", "pavs_dbm = -17"))
    elif fault == "no compression":
        log.write_text(text.replace("pavs_dbm = -12", "").replace("pavs_dbm = -6", ""))
        (folder / "compress3.txt").unlink()
        (folder / "compress4.txt").unlink()
    elif fault == "missing vector":
        path = folder / "compress2.txt"
        path.write_text(path.read_text().replace(" ic2", " ic3", 1))
    elif fault == "no f0":
        log.write_text(text.replace("f0_hz = 77e9", ""))
    elif fault == "no settle":
        log.write_text(text.replace("settle_cycles = 100", ""))
    elif fault == "garbled settle":
        log.write_text(text.replace("settle_cycles = 100", "settle_cycles = 100 cycles"))
    elif fault == "level length":
        log.write_text(text.replace("level_cycles = 140", "level_cycles = 180"))
    elif fault == "short record":
        path = folder / "compress2.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:3000]) + "\n")
    elif fault == "one settle missing":
        log.write_text(text.replace("settle_cycles = 100", "", 1))
    elif fault == "long record":
        path = folder / "compress2.txt"
        lines = path.read_text().splitlines()
        last = [float(word) for word in lines[-1].split()]
        last[0] += 0.2 / F0
        path.write_text("\n".join(lines + [" ".join(f"{value:.10e}" for value in last)]) + "\n")
    elif fault == "no cluster probe":
        for path in folder.glob("compress*.txt"):
            lines = path.read_text().splitlines()
            lines[0] = lines[0].replace("vcb2_", "vcbx_")
            path.write_text("\n".join(lines) + "\n")
    else:
        log.write_text(text.replace("window_cycles = 40", "window_cycles = 39").replace("level_cycles = 140", "level_cycles = 139"))
    code, figures, error = post("measure.compress_bench", folder)
    assert code != 0 and not figures and error


# window of a long level, as make records reads it

@pytest.mark.parametrize("cycles, expected", [(40, 20), (700, 100), (201, 100), (9, 4)])
def test_window_of_a_level(cycles, expected):
    assert compress_bench.window(cycles) == expected


@pytest.mark.parametrize("cycles", [3, 40.5, -40])
def test_window_refuses(cycles):
    with pytest.raises(ValueError):
        compress_bench.window(cycles)


def test_measure_level_reads_the_last_cycles(deck):
    figures = compress_bench.measure_level(deck() / "compress4.txt", F0, 50, 40)
    assert figures["pout_w"] > 0 and figures["ic2_a"] == pytest.approx(24e-3, rel=2e-3)
