import math
import os
import sys
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def _columns(header, path):
    names = header.split()
    if len(names) < 2:
        raise WrdataError(f"{path}: header holds no vectors")

    scale = names[0]
    columns = []
    position = 1
    while position < len(names):
        name = names[position]
        if name == scale:
            raise WrdataError(f"{path}: scale '{scale}' repeats, write with 'set wr_singlescale'")
        if position + 1 < len(names) and names[position + 1] == name:
            columns.append((name, position, True))
            position += 2
        else:
            columns.append((name, position, False))
            position += 1

    seen = set()
    for name, _, _ in columns:
        if name in seen:
            raise WrdataError(f"{path}: vector '{name}' appears twice")
        seen.add(name)
    return scale, columns, len(names)


def read(path, names=None):
    """Read a wrdata file into {name: array}, the scale included under its own name.

    A complex vector is written as two adjacent columns with the same name, real
    part first, and comes back as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")

    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].strip():
        raise WrdataError(f"{path}: empty file or no header")

    try:
        float(lines[0].split()[0])
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path}: first line is numbers, write with 'set wr_vecnames'")

    scale, columns, width = _columns(lines[0], path)

    # parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise WrdataError(f"{path}:{number}: blank line")
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise WrdataError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        bad = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 3
        raise WrdataError(f"{path}:{bad}: {scale} does not rise")

    data = {scale: table[:, 0]}
    for name, position, is_complex in columns:
        if is_complex:
            data[name] = table[:, position] + 1j * table[:, position + 1]
        else:
            data[name] = table[:, position]

    if names is not None:
        missing = [name for name in names if name not in data]
        if missing:
            raise WrdataError(f"{path}: missing vector(s) {', '.join(missing)}")
    return data


def logged(path, name):
    """Every value echoed into a run log as 'name = number', in order."""
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")

    values = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            left, equals, right = line.partition("=")
            if not equals or left.strip() != name:
                continue
            try:
                value = float(right.strip())
            except ValueError:
                raise WrdataError(f"{path}:{number}: '{line.strip()}' holds no number") from None
            if not math.isfinite(value):
                raise WrdataError(f"{path}:{number}: {name} is not finite")
            values.append(value)
    return values


def logged_once(path, name):
    values = logged(path, name)
    if len(values) != 1:
        raise WrdataError(f"{path}: '{name} = ...' appears {len(values)} times, expected once")
    return values[0]


def environment_path(variable):
    """A path that signoff hands a command bench in its environment, which must exist."""
    value = os.environ.get(variable)
    if not value:
        raise WrdataError(f"{variable} is not set")
    path = Path(value)
    if not path.exists():
        raise WrdataError(f"{path} is missing")
    return path.resolve()


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WrdataError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise WrdataError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def report(tool, compute):
    """Print the figures that compute() returns as 'name = value', or the error on stderr with exit code 1."""
    try:
        results = compute()
    except ValueError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
