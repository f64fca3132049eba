import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import WrdataError, environment_path

# loop name, subcircuit, its instance in pa_core, device, terminal cut from its node
LOOPS = [
    ("mirror", "bias_mirror", "xmirror", "xqc", 0),
    ("cas1", "bias_cascode", "xcas1", "xqs", 1),
    ("cas2", "bias_cascode", "xcas2", "xqs", 1),
]
CORE = "pa_core"

SWEEP = "ac dec 20 1e3 1e11"


class LoopError(Exception):
    pass


def loop_gain(vx_volt, ivi_volt, vx_curr, ivi_curr):
    """Return ratio from Tian's two injections at one cut.

    The first run drives the series source with 1 V, the second drives
    1 A into its plus side. vx is the voltage at the plus side and ivi the
    current through the source from plus to minus, in each run.
    """
    arrays = [np.asarray(a, dtype=complex) for a in (vx_volt, ivi_volt, vx_curr, ivi_curr)]
    shape = arrays[0].shape
    if arrays[0].ndim != 1 or shape[0] == 0 or any(a.shape != shape for a in arrays):
        raise LoopError("probe vectors differ in length or are empty")
    vx_v, ivi_v, vx_i, ivi_i = arrays
    d = 2 * (ivi_v * vx_i - vx_v * ivi_i) + vx_v + ivi_i
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / d)
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite")
    return gain


def judge(freq, gain):
    """Phase margin and crossover of a loop, or None for both where its gain never reaches one.

    A loop whose gain stays under one at every frequency cannot ring, so it is judged by its
    peak gain alone.
    """
    peak = float(np.max(np.abs(np.asarray(gain, dtype=complex))))
    if np.all(np.isfinite(gain)) and peak < 1:
        return None, None, peak
    margin, crossing = phase_margin(freq, gain)
    return margin, crossing, peak


def phase_margin(freq, gain):
    """Least phase margin in degrees over every unity crossing, with its frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise LoopError("frequency and gain vectors do not match")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("non-finite point in the loop gain")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise LoopError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("zero loop gain")

    # a negative loop starts near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise LoopError("loop is not negative feedback at the lowest frequency")

    level = np.log10(magnitude)
    logf = np.log10(freq)
    if level[-1] >= 0:
        raise LoopError("loop gain is still above one at the top of the sweep")
    crossings = [k for k in range(freq.size - 1) if (level[k] >= 0) != (level[k + 1] >= 0)]
    if not crossings:
        raise LoopError("no unity-gain crossing")

    results = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        f_cross = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
        p_cross = phase[k] + share * (phase[k + 1] - phase[k])
        results.append((180 + p_cross, f_cross))
    return min(results)


def read_wrdata(path, columns):
    """Frequency and complex vectors from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path} holds too few points")

    width = 1 + 2 * columns
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise LoopError(f"{path}:{number}: expected {width} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: non-finite value")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]


def _first_word(line):
    words = line.split()
    return words[0].lower() if words else ""


def _subckt_starts(lines, subckt):
    return [k for k, line in enumerate(lines)
            if _first_word(line) == ".subckt" and line.split()[1].lower() == subckt]


def locate(text, subckt, instance, device):
    """Where a loop's device lies: (subcircuit, device, path below the core's instance).

    A schematic keeps the bias cells as subcircuits. An extracted core is one flat
    subcircuit in which the device is named after its instance, as in xmirror_xqc.
    """
    lines = text.splitlines()
    if _subckt_starts(lines, subckt):
        return subckt, device, f".{instance}"
    return CORE, f"{instance}_{device}", ""


def insert_probe(text, subckt, device, terminal, probe):
    """Cut one terminal of a device from its node and put a Tian probe across the cut."""
    lines = text.splitlines()
    starts = _subckt_starts(lines, subckt)
    if len(starts) != 1:
        raise LoopError(f"subcircuit {subckt} found {len(starts)} times")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if _first_word(lines[k]) == ".ends"), None)
    if end is None:
        raise LoopError(f"subcircuit {subckt} has no .ends")

    hits = [k for k in range(start + 1, end) if _first_word(lines[k]) == device]
    if len(hits) != 1:
        raise LoopError(f"device {device} found {len(hits)} times in {subckt}")
    k = hits[0]
    if k + 1 < end and lines[k + 1].lstrip().startswith("+"):
        raise LoopError(f"device {device} in {subckt} runs over two lines")
    fields = lines[k].partition("$")[0].split()
    if terminal + 1 >= len(fields):
        raise LoopError(f"device {device} has no terminal {terminal}")

    node = fields[1 + terminal]
    cut = f"{node}_{probe}".lower()
    fields[1 + terminal] = cut
    lines[k] = " ".join(fields)
    lines[k + 1:k + 1] = [
        f"v{probe} {node} {cut} dc 0 ac 0",
        f"i{probe} 0 {node} dc 0 ac 0",
    ]
    return "\n".join(lines) + "\n", cut


def bench_deck(header, cells, loops):
    # 1 ohm feeds stand in for the chokes, small against the collectors' output resistance
    lines = [
        "bias loop gain, Tian probes",
        f".include {header}",
        f".include {cells}",
        "vcc vcc 0 dc {vdd}",
        "iref 0 iref dc 1m",
        "riref iref 0 1meg",
        "rc2 vcc c2 1",
        "rc4 vcc c4 1",
        "rb1 b1 0 50",
        "rb3 b3 0 50",
        "xcore b1 c2 b3 c4 cas1 cas2 cas1 cas2 0 0 s1 s2 d1 d2 iref vcc 0 pa_core",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    for name, path, probe, cut in loops:
        series = f"v.{path}.v{probe}"
        shunt = f"i.{path}.i{probe}"
        vectors = f"v({path}.{cut}) i({series})"
        lines += [
            f"alter @{series}[acmag] = 1",
            SWEEP,
            f"wrdata loop_{name}_v.txt {vectors}",
            f"alter @{series}[acmag] = 0",
            f"alter @{shunt}[acmag] = 1",
            SWEEP,
            f"wrdata loop_{name}_i.txt {vectors}",
            f"alter @{shunt}[acmag] = 0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")

    # one probe per cut, shared by every instance of a subcircuit
    text = netlist.read_text()
    probes = {}
    loops = []
    for name, subckt, instance, device, terminal in LOOPS:
        where, named, below = locate(text, subckt, instance, device)
        key = (where, named, terminal)
        if key not in probes:
            probe = f"tian{len(probes)}"
            text, cut = insert_probe(text, where, named, terminal, probe)
            probes[key] = (probe, cut)
        loops.append((name, "xcore" + below, *probes[key]))

    cells = folder / "loop_cells.spice"
    cells.write_text(text)
    deck = folder / "loop.sp"
    deck.write_text(bench_deck(header, cells, loops))
    for name, *_ in loops:
        for kind in ("v", "i"):
            (folder / f"loop_{name}_{kind}.txt").unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    log = folder / "loop.log"
    log.write_text(output)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if line.strip().lower().startswith("error"):
            raise LoopError(f"ngspice: {line.strip()}")

    margins = {}
    summary = ["loop pm_deg crossover_hz dc_gain_db"]
    for name, *_ in loops:
        freq_v, (cut_v, ivi_v) = read_wrdata(folder / f"loop_{name}_v.txt", 2)
        freq_i, (vx_i, ivi_i) = read_wrdata(folder / f"loop_{name}_i.txt", 2)
        if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i):
            raise LoopError(f"loop {name}: the two runs have different frequencies")

        # the plus side sits one source value above the cut, which is always a local node
        gain = loop_gain(cut_v + 1, ivi_v, vx_i, ivi_i)
        try:
            margin, crossing, peak = judge(freq_v, gain)
        except LoopError as error:
            raise LoopError(f"loop {name}: {error}") from None
        print(f"peak_gain_{name} = {peak:.4g}")
        if margin is None:
            summary.append(f"{name} - - {20 * math.log10(abs(gain[0])):.2f}")
            continue
        margins[name] = margin
        summary.append(f"{name} {margin:.2f} {crossing:.4g} {20 * math.log10(abs(gain[0])):.2f}")
        print(f"pm_{name}_deg = {margin:.2f}")

    (folder / "loop_summary.txt").write_text("\n".join(summary) + "\n")
    if not margins:
        raise LoopError("no loop reaches a gain of one, so there is no margin to print")
    print(f"pm_deg = {min(margins.values()):.2f}")


def main():
    try:
        run()
    except (LoopError, WrdataError, OSError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
