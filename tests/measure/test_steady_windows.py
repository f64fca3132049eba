import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "review"))
import steady  # noqa: E402


def write_run(folder, corner, settled, late, gap=2.078, tau=1.2):
    log = folder / "long" / corner / "spec" / "compress" / corner
    log.mkdir(parents=True)
    lines = [f"op1db_dbm = {settled}"] if settled is not None else ["compress_bench: op1db_dbm withheld, a reason"]
    lines += [f"steady_op1db_dbm = {late}", "steady_psat_dbm = 11.5", "steady_pdc_mw = 96.0", f"steady_gap_ns = {gap}",
              "psat_dbm = 11.6", "pdc_mw = 95.0", f"bias_tau_ns = {tau}", "drift_stage1_pct = 0.2",
              "drift_stage2_pct = 0.4", "drift_db = 0.01"]
    (log / "post.log").write_text("\n".join(lines) + "\n")
    return log / "post.log"


def run_script(folder, *corners):
    return subprocess.run([sys.executable, str(ROOT / "review" / "steady.py"), str(folder), *corners],
                          capture_output=True, text=True)


def test_table_gives_both_figures_and_their_difference(tmp_path):
    write_run(tmp_path, "tt", 7.6, 7.5)
    lines, failures = steady.table(tmp_path, ["tt"])
    assert not failures
    assert lines[2].startswith("| tt | 7.60 dBm | 7.50 dBm | 0.10 dB | 11.60 dBm | 11.50 dBm | 95.0 mW | 96.0 mW | 1.20 ns | 0.40% |")


def test_a_steady_figure_above_the_settled_one_shows_as_negative(tmp_path):
    write_run(tmp_path, "tt", 7.5, 7.7)
    lines, failures = steady.table(tmp_path, ["tt"])
    assert not failures
    assert lines[2].startswith("| tt | 7.50 dBm | 7.70 dBm | -0.20 dB |")


@pytest.mark.parametrize("settled, late, agree", [(7.5, 7.81, False), (7.81, 7.5, False), (7.5, 7.79, True),
                                                  (7.79, 7.5, True)])
def test_settled_and_steady_must_agree_within_0p3_db(tmp_path, settled, late, agree):
    write_run(tmp_path, "slow_hot", settled, late)
    write_run(tmp_path, "tt", 9.0, 9.0)
    _, failures = steady.table(tmp_path, ["tt", "slow_hot"])
    assert (not failures) == agree
    if not agree:
        assert failures[0].startswith("slow_hot")


def test_windows_closer_than_2_ns_fail(tmp_path):
    write_run(tmp_path, "tt", 9.0, 9.0, gap=1.5)
    result = run_script(tmp_path, "tt")
    assert result.returncode == 1 and "1.50 ns apart" in result.stderr
    assert "| tt | 9.00 dBm |" in result.stdout


def test_withheld_settled_figure_fails_and_still_shows_the_steady_one(tmp_path):
    write_run(tmp_path, "tt", None, 8.2)
    result = run_script(tmp_path, "tt")
    assert result.returncode == 1 and "gave no OP1dB" in result.stderr
    assert "| tt | none | 8.20 dBm |" in result.stdout


def test_agreeing_corners_pass(tmp_path):
    for corner in steady.CORNERS:
        write_run(tmp_path, corner, 7.0, 6.9)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 2 + len(steady.CORNERS)


@pytest.mark.parametrize("damage", ["missing run", "missing figure", "garbled value", "two runs"])
def test_damaged_run_fails(tmp_path, damage):
    log = write_run(tmp_path, "tt", 9.0, 8.9)
    if damage == "missing run":
        log.unlink()
    elif damage == "two runs":
        other = log.parent.parent / "slow_hot"
        other.mkdir()
        (other / "post.log").write_text(log.read_text())
    elif damage == "missing figure":
        log.write_text(log.read_text().replace("steady_gap_ns", "gap_ns"))
    else:
        log.write_text(log.read_text().replace("8.9", "8.9.1"))
    result = run_script(tmp_path, "tt")
    assert result.returncode == 1 and result.stderr and not result.stdout
