import argparse
import pathlib
import sys

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FIGURES = ("op1db_dbm", "psat_dbm", "pdc_mw")
SETTLED_DB = 0.02


def read_figures(run, long=False):
    """Figures that the compress post script printed for one run folder of signoff sim."""
    logs = sorted(pathlib.Path(run).glob("spec/compress/*/post.log"))
    if len(logs) != 1:
        raise ValueError(f"{run}: {len(logs)} compress runs found, expected one")
    figures = {}
    for number, line in enumerate(logs[0].read_text().splitlines(), start=1):
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{logs[0]}:{number}: unreadable value") from None
    missing = [name for name in FIGURES + (("drift_db",) if long else ()) if name not in figures]
    if missing:
        raise ValueError(f"{logs[0]}: no {', '.join(missing)}")
    return figures


def table(folder, corners=CORNERS):
    lines = ["| corner | OP1dB, 40 cycles | OP1dB, steady | difference | Psat, steady | DC power, 40 cycles | DC power, steady | last drift |",
             "|---|---|---|---|---|---|---|---|"]
    unsettled = []
    for corner in corners:
        short = read_figures(pathlib.Path(folder) / "short" / corner)
        long = read_figures(pathlib.Path(folder) / "long" / corner, long=True)
        if long["drift_db"] > SETTLED_DB:
            unsettled.append(f"{corner} drifts {long['drift_db']:.3f} dB over its last 100 cycles")
        lines.append(f"| {corner} | {short['op1db_dbm']:.2f} dBm | {long['op1db_dbm']:.2f} dBm | "
                     f"{short['op1db_dbm'] - long['op1db_dbm']:.2f} dB | {long['psat_dbm']:.2f} dBm | "
                     f"{short['pdc_mw']:.1f} mW | {long['pdc_mw']:.1f} mW | {long['drift_db']:.3f} dB |")
    return lines, unsettled


def main():
    parser = argparse.ArgumentParser(description="steady-state compression beside the 40-cycle sweep")
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    try:
        lines, unsettled = table(arguments.folder, arguments.corners)
    except (ValueError, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for line in unsettled:
        print(f"steady: not settled: {line}", file=sys.stderr)
    return 1 if unsettled else 0


if __name__ == "__main__":
    sys.exit(main())
