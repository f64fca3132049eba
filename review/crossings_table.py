import argparse
import csv
import pathlib
import sys
import tomllib

COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "cisdrive77.limits.toml"


def read_limits(limits=LIMITS):
    with open(limits, "rb") as handle:
        return tomllib.load(handle)


def row_abouts(limits=LIMITS):
    specs = read_limits(limits).get("spec", [])
    return {spec["name"]: spec.get("about", spec["name"]) for spec in specs}


def row_corners(limits=LIMITS):
    specs = read_limits(limits).get("spec", [])
    return {spec["name"]: spec["corners"] for spec in specs if "corners" in spec}


def read_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != list(COLUMNS):
        raise ValueError(f"{path}: not a table of signoff rows")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(cells)} cells where {len(COLUMNS)} are due")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def read_names(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        records = list(csv.reader(handle))
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise ValueError(f"{path}: not a list of signoff values")
    names = []
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(records[0]) or not record[0]:
            raise ValueError(f"{path}:{number}: garbled line")
        if record[0] not in names:
            names.append(record[0])
    return names


def read_run(spec_folder, abouts):
    # the table names a row by its words, which two rows can share, so rows are matched in the configuration's order
    rows = read_table(spec_folder / "table.md")
    specs = list(abouts.items())
    named = {}
    position = 0
    for row in rows:
        while position < len(specs) and specs[position][1] != row["Row"]:
            position += 1
        if position == len(specs):
            raise ValueError(f"{spec_folder}: row '{row['Row']}' is not in the limits, or out of their order")
        named[specs[position][0]] = row
        position += 1

    # every row with a figure must have its values, in the same order
    measured = [name for name, row in named.items() if row["Worst"]]
    if read_names(spec_folder / "values.csv") != measured:
        raise ValueError(f"{spec_folder}: the values do not name the rows of the table")
    return named


def read_crossing(folder, abouts):
    folders = sorted(path.parent for path in pathlib.Path(folder).glob("*/spec/table.md"))
    if not folders:
        raise ValueError(f"{folder}: no signoff table, the crossing did not run")
    rows = {}
    for spec_folder in folders:
        for name, row in read_run(spec_folder, abouts).items():
            if name in rows:
                raise ValueError(f"{spec_folder}: row {name} is in two runs of one crossing")
            rows[name] = row
    if not rows:
        raise ValueError(f"{folder}: no rows")
    return rows


def cell(row):
    if row is None:
        return "not run"
    if not row["Worst"]:
        return row["Status"]
    text = f"{row['Worst']} {row['Unit']}".strip()
    if " sample " in row["Where"]:
        text += f" ({row['Where'].split(' ', 1)[1]})"
    if not row["Status"].startswith("met"):
        text += f", {row['Status']}"
    return text


def merge(tables, abouts, own_corners=None, limit_corners=()):
    # signoff sim --corner judges every row at the corners given, so a figure at a corner that its row leaves out gates nothing
    own_corners = own_corners or {}
    known = list(abouts)
    order = []
    for rows in tables.values():
        order += [name for name in rows if name not in order]
    order.sort(key=lambda name: known.index(name) if name in known else len(known))

    lines = ["| row | limit | " + " | ".join(tables) + " |", "|---" * (len(tables) + 2) + "|"]
    for name in order:
        first = next(rows[name] for rows in tables.values() if name in rows)
        limit = f"{first['Limit']} {first['Unit']}".strip()
        cells = []
        for column, rows in tables.items():
            text = cell(rows.get(name))
            outside = column in limit_corners and column not in own_corners.get(name, [column])
            if outside and rows.get(name) and rows[name]["Worst"]:
                text += ", outside the row's corners"
            cells.append(text)
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def gaps(tables, abouts):
    found = []
    for column, rows in tables.items():
        for name in abouts:
            if name not in rows:
                found.append(f"{name} at {column}: not run")
            elif not rows[name]["Worst"]:
                found.append(f"{name} at {column}: {rows[name]['Status']}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 review/crossings_table.py")
    parser.add_argument("folder", help="the folder that holds a folder of signoff sim outputs a crossing")
    parser.add_argument("crossings", nargs="+", help="crossings or corners, one folder each")
    parser.add_argument("--complete", action="store_true", help="fail unless every row of the limits has a figure at each")
    arguments = parser.parse_args(argv)
    try:
        abouts = row_abouts()
        corners = [corner["name"] for corner in read_limits().get("corner", [])]
        tables = {name: read_crossing(pathlib.Path(arguments.folder) / name, abouts) for name in arguments.crossings}
    except ValueError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    print(merge(tables, abouts, row_corners(), corners))

    missing = gaps(tables, abouts) if arguments.complete else []
    for gap in missing:
        print(f"crossings_table: no figure for {gap}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
