import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "review"))
import records  # noqa: E402


def test_records_replace_the_block_between_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# sheet\n\nbefore\n\n{records.BEGIN}\nold\n{records.END}\n\nafter\n")
    records.write_into(sheet, f"{records.BEGIN}\nnew\n{records.END}\n")
    text = sheet.read_text()
    assert "new" in text and "old" not in text
    assert text.startswith("# sheet") and text.rstrip().endswith("after")


@pytest.mark.parametrize("body", ["no markers\n", f"{records.BEGIN}\n{records.END}\n{records.BEGIN}\n{records.END}\n"])
def test_records_need_exactly_one_block(tmp_path, body):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(body)
    with pytest.raises(records.RecordError):
        records.write_into(sheet, f"{records.BEGIN}\nnew\n{records.END}\n")


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.load_fit(tmp_path, "tt", 27)


def write_steady_run(folder, corner, tail, levels=(-10.0, 0.0)):
    """A make steady run whose late window is 1 dB under its settled one."""
    run = folder / "long" / corner / "spec" / "compress" / corner
    run.mkdir(parents=True)
    settle, window = 8, 40
    (run / "run.log").write_text(f"f0_hz = 77e9\nrload_ohm = 50\nwindow_cycles = {window}\ntail_cycles = {tail}\n"
                                 + "".join(f"pavs_dbm = {level}\nsettle_cycles = {settle}\n"
                                           f"level_cycles = {settle + window + tail}\n" for level in levels))
    cycles = np.arange((settle + window + tail) * 32 + 1) / 32
    flat = np.ones_like(cycles)
    scale = np.where(cycles <= settle + window, 1.0, 10 ** (-1 / 20))
    names = ["time", "vout", "isup", "vsup", "pref", "ic1", "ic2", "vce1", "vcb1", "vce2_1", "vcb2_1"]
    for number, level in enumerate(levels, start=1):
        vout = scale * np.sqrt(2 * 50 * 1e-3 * 10 ** ((level + 20) / 10)) * np.sin(2 * np.pi * cycles)
        columns = [cycles / 77e9, vout, 0.04 * flat, 2.5 * flat, 1e-3 * flat, 9e-3 * flat, 24e-3 * flat,
                   flat, 1.5 * flat, flat, 1.5 * flat]
        np.savetxt(run / f"compress{number}.txt", np.column_stack(columns), header=" ".join(names), comments="",
                   fmt="%.12e")
    return run


def test_steady_levels_are_read_in_the_late_window(tmp_path):
    write_steady_run(tmp_path, "tt", tail=200)
    levels = records.steady_levels(tmp_path, "tt")
    assert [level for level, _ in levels] == [-10.0, 0.0]
    assert [pout for _, pout in levels] == pytest.approx([9.0, 19.0], abs=0.05)


def test_steady_run_without_a_late_window_fails(tmp_path):
    write_steady_run(tmp_path, "tt", tail=0)
    with pytest.raises(records.RecordError, match="no late window"):
        records.steady_levels(tmp_path, "tt")
