import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[2] / "review" / "crossings_table.py"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
GAIN = "transducer gain of the whole driver at 77 GHz from a -20 dBm tone, transient"
OP1DB = "output 1 dB compression point at 77 GHz"
DETECTOR = ("largest detector error from -5 dBm output to OP1dB, one offset fitted at 0 dBm at typical; "
            "schematic detector and multiplexer")
SENSE = "largest sense current error against the collector current, untrimmed, zero drive, pin at 1.0 V; schematic multiplexer"


def write(folder, crossing, rows, run="nominal"):
    """rows: (name, about, worst, unit, where, status), with one value a row in values.csv."""
    path = folder / crossing / run / "spec"
    path.mkdir(parents=True)
    table = [f"| {about} | at least 6 | {worst} | {unit} | {where} | {worst} | {worst} | {status} |"
             for _, about, worst, unit, where, status in rows]
    (path / "table.md").write_text(HEADER + "".join(line + "\n" for line in table))
    values = [f"{name},{where},{worst},{unit},schematic" for name, _, worst, unit, where, _ in rows if worst != ""]
    (path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in values))
    return path


def table(folder, *crossings):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *crossings], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_rows_side_by_side(tmp_path):
    write(tmp_path, "hot", [("function_tt", GAIN, 13.1, "dB", "hot", "met on the schematic"),
                            ("function", GAIN, 12.9, "dB", "hot sample 2", "met on the schematic"),
                            ("op1db", OP1DB, 5.8, "dBm", "hot", "missed on the schematic")])
    write(tmp_path, "hot", [("detector_error", DETECTOR, "", "dB", "", "not measured"),
                            ("sense_error", SENSE, 3.5, "%", "hot sample 4", "met on the schematic")], run="draws")
    write(tmp_path, "cold", [("op1db", OP1DB, 8.1, "dBm", "cold", "met on the schematic")])
    code, out, _ = table(tmp_path, "hot", "cold")
    assert code == 0
    lines = out.splitlines()
    assert lines[0] == "| row | limit | hot | cold |"
    names = ["| function_tt", "| function", "| op1db", "| detector_error", "| sense_error"]
    assert [line.split(" | ")[0] for line in lines[2:]] == names
    assert lines[3] == "| function | at least 6 dB | 12.9 dB (sample 2) | not run |"
    assert lines[4] == "| op1db | at least 6 dBm | 5.8 dBm, missed on the schematic | 8.1 dBm |"
    assert lines[5] == "| detector_error | at least 6 dB | not measured | not run |"
    assert lines[6] == "| sense_error | at least 6 % | 3.5 % (sample 4) | not run |"

    code, out, _ = table(tmp_path, "cold", "hot")
    assert out.splitlines()[4] == "| op1db | at least 6 dBm | 8.1 dBm | 5.8 dBm, missed on the schematic |"


def test_missing_or_garbled_run_fails(tmp_path):
    path = write(tmp_path, "hot", [("op1db", OP1DB, 5.8, "dBm", "hot", "missed on the schematic")])
    good = (path / "table.md").read_text()
    (path / "table.md").write_text(good.replace(" | 5.8 | missed", " | missed"))
    code, out, error = table(tmp_path, "hot")
    assert code == 1 and out == "" and "cells" in error

    (path / "table.md").write_text(good)
    (path / "values.csv").write_text("row,where,value,unit,netlist\nop1db,hot\n")
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "garbled" in error
    (path / "values.csv").unlink()
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "no such file" in error

    code, _, error = table(tmp_path, "cold")
    assert code == 1 and "did not run" in error


def test_table_and_values_must_agree(tmp_path):
    path = write(tmp_path, "hot", [("op1db", OP1DB, 5.8, "dBm", "hot", "missed on the schematic")])
    (path / "values.csv").write_text("row,where,value,unit,netlist\nsense_error,hot,5.8,dBm,schematic\n")
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "do not name" in error
    (path / "values.csv").write_text("row,where,value,unit,netlist\nop1db,hot,5.8,dBm,schematic\ns21,hot,20,dB,schematic\n")
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "do not name" in error
    (path / "values.csv").write_text("row,where,value,unit,netlist\nop1db,hot,5.8,dBm,schematic\n")
    (path / "table.md").write_text((path / "table.md").read_text().replace(OP1DB, "output 2 dB compression point"))
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "not in the limits" in error


def test_row_in_two_runs_fails(tmp_path):
    rows = [("op1db", OP1DB, 5.8, "dBm", "hot", "missed on the schematic")]
    write(tmp_path, "hot", rows)
    write(tmp_path, "hot", rows, run="draws")
    code, _, error = table(tmp_path, "hot")
    assert code == 1 and "two runs" in error


def test_rows_outside_their_corners_are_marked(tmp_path):
    write(tmp_path, "tt", [("function_tt", GAIN, 25.1, "dB", "tt", "met on the schematic")])
    write(tmp_path, "fast_cold", [("function_tt", GAIN, 29.7, "dB", "fast_cold", "met on the schematic")])
    code, out, _ = table(tmp_path, "tt", "fast_cold")
    assert code == 0
    assert out.splitlines()[2] == "| function_tt | at least 6 dB | 25.1 dB | 29.7 dB, outside the row's corners |"


def test_complete_table_needs_every_row(tmp_path):
    write(tmp_path, "tt", [("op1db", OP1DB, 10.3, "dBm", "tt", "met on the schematic")])
    write(tmp_path, "tt", [("sense_error", SENSE, "", "%", "", "not measured")], run="draws")
    code, out, _ = table(tmp_path, "tt")
    assert code == 0 and "| op1db |" in out

    code, out, error = table(tmp_path, "tt", "--complete")
    assert code == 1 and "| op1db | at least 6 dBm | 10.3 dBm |" in out
    assert "no figure for sense_error at tt: not measured" in error
    assert "no figure for function at tt: not run" in error
    assert "for op1db at tt" not in error
