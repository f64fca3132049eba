import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "review"))
import steady  # noqa: E402


def write_run(folder, op1db, drift=None, pdc=100.0, psat=12.0):
    log = folder / "spec" / "compress" / "tt"
    log.mkdir(parents=True)
    text = f"op1db_dbm = {op1db}\npsat_dbm = {psat}\npdc_mw = {pdc}\n"
    (log / "post.log").write_text(text + (f"drift_db = {drift}\n" if drift is not None else ""))


def make(tmp_path, short, long, drift=0.005):
    write_run(tmp_path / "short" / "tt", short)
    write_run(tmp_path / "long" / "tt", long, drift)
    return tmp_path


def test_table_gives_both_figures_and_their_difference(tmp_path):
    lines, unsettled = steady.table(make(tmp_path, 9.0, 7.5), ["tt"])
    assert not unsettled
    assert "| tt | 9.00 dBm | 7.50 dBm | 1.50 dB |" in lines[2]


def test_table_gives_a_steady_figure_above_the_short_one_as_negative(tmp_path):
    lines, _ = steady.table(make(tmp_path, 7.5, 9.0), ["tt"])
    assert "| -1.50 dB |" in lines[2]


def test_unsettled_level_fails(tmp_path):
    make(tmp_path, 9.0, 7.5, drift=0.05)
    result = subprocess.run([sys.executable, str(ROOT / "review" / "steady.py"), str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "not settled" in result.stderr


@pytest.mark.parametrize("damage", ["missing run", "missing figure", "garbled value"])
def test_damaged_run_fails(tmp_path, damage):
    make(tmp_path, 9.0, 7.5)
    log = tmp_path / "long" / "tt" / "spec" / "compress" / "tt" / "post.log"
    if damage == "missing run":
        log.unlink()
    elif damage == "missing figure":
        log.write_text(log.read_text().replace("drift_db", "drift"))
    else:
        log.write_text(log.read_text().replace("7.5", "7.5.1"))
    result = subprocess.run([sys.executable, str(ROOT / "review" / "steady.py"), str(tmp_path), "tt"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr
