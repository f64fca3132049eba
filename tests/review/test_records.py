import sys
from pathlib import Path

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
