import argparse
import math
import pathlib
import sys

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
NEEDED = ("steady_op1db_dbm", "steady_psat_dbm", "steady_pdc_mw", "steady_gap_ns", "psat_dbm", "pdc_mw",
          "bias_tau_ns", "drift_stage1_pct", "drift_stage2_pct", "drift_db")
AGREE_DB = 0.3
GAP_NS = 2.0


def read_figures(run):
    """Figures that the compress bench printed for one run folder of signoff sim."""
    logs = sorted(pathlib.Path(run).glob("spec/compress/*/command.log")) or sorted(pathlib.Path(run).glob("spec/compress/*/post.log"))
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
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError(f"{logs[0]}: no {', '.join(missing)}")
    return figures


def table(folder, corners=CORNERS):
    """One row a corner from its long run, and the reasons that make steady fails."""
    lines = ["| corner | OP1dB, settled | OP1dB, steady | difference | Psat, settled | Psat, steady | "
             "DC power, settled | DC power, steady | bias time constant | largest drift of a stage current | "
             "largest drift of the output |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in corners:
        figures = read_figures(pathlib.Path(folder) / "long" / corner)
        steady = figures["steady_op1db_dbm"]
        settled = figures.get("op1db_dbm", math.nan)
        difference = settled - steady
        if math.isnan(settled):
            failures.append(f"{corner}: the settled levels gave no OP1dB (see the post script's log)")
        elif abs(difference) > AGREE_DB:
            failures.append(f"{corner}: the settled OP1dB is {difference:+.2f} dB from the steady one")
        if figures["steady_gap_ns"] < GAP_NS:
            failures.append(f"{corner}: the two windows are {figures['steady_gap_ns']:.2f} ns apart, under {GAP_NS:g} ns")
        drift_pct = max(figures["drift_stage1_pct"], figures["drift_stage2_pct"])
        shown = "none" if math.isnan(settled) else f"{settled:.2f} dBm"
        difference_text = "" if math.isnan(settled) else f"{difference:.2f} dB"
        lines.append(f"| {corner} | {shown} | {steady:.2f} dBm | {difference_text} | {figures['psat_dbm']:.2f} dBm | "
                     f"{figures['steady_psat_dbm']:.2f} dBm | {figures['pdc_mw']:.1f} mW | {figures['steady_pdc_mw']:.1f} mW | "
                     f"{figures['bias_tau_ns']:.2f} ns | {drift_pct:.2f}% | {figures['drift_db']:.3f} dB |")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="settled compression levels against the same levels 2 ns later")
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    arguments = parser.parse_args()
    try:
        lines, failures = table(arguments.folder, arguments.corners)
    except (ValueError, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for line in failures:
        print(f"steady: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
