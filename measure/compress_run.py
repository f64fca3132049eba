import os
import re
import sys
from pathlib import Path

from measure import compress_bench, levels
from measure.model_bench import netlist_files
from measure.wrdata import report

DECK = Path(__file__).resolve().parents[1] / "benches" / "compress.sp"
INCLUDE = ".include ../cells/cisdrive77.sp\n"
PARAMETERS = re.compile(r"(?m)^\.param f0=.*$")


def deck_text():
    """The compress deck on signoff's header and netlist, with the parameters that signoff sim --at sets."""
    text = DECK.read_text()
    lines = PARAMETERS.findall(text)
    if text.count(INCLUDE) != 1 or len(lines) != 1:
        raise ValueError(f"{DECK} holds no single include of the driver and line of parameters")
    text = text.replace(INCLUDE, ".include compress_header.spice\n.include compress_cells.spice\n")

    def given(match):
        value = os.environ.get(f"SIGNOFF_{match.group(1).upper()}")
        return match.group(0) if value is None else f"{match.group(1)}={value}"

    return text.replace(lines[0], re.sub(r"(\w+)=(\S+)", given, lines[0]))


def figures():
    folder, shared = netlist_files("compress")

    # the levels share nothing, so each runs as a deck of its own beside the others
    text = deck_text()
    parts = levels.split(text)
    levels.run([(levels.level_folder(folder, number), "compress", part) for number, part in enumerate(parts, start=1)],
               shared)
    levels.merge(folder, "compress", text, len(parts))
    return compress_bench.figures(folder, folder / "compress.log")


def main():
    return report("compress_run", figures)


if __name__ == "__main__":
    sys.exit(main())
