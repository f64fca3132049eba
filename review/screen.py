import argparse
import concurrent.futures
import json
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from tester_limits import READINGS, read_run  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
# what signoff sim needs of the tree for the tester bench on the schematic core
COPIED = ("cells", "benches", "measure", "model", "signoff")
CONFIG = "signoff/cisdrive77.toml"
FIRST_LINE = "Deliberate test defect for the DC screen"
CONTROL = "no_defect"


def read_patch(path):
    """{'name', 'defect', 'missed_because' or None} from a defect patch's header, the lines before its diff."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = []
    for line in lines:
        if line.startswith(("--- ", "diff ")):
            break
        header.append(line.strip())
    if not header or not header[0].startswith(FIRST_LINE):
        raise ValueError(f"{path}: its first line does not say that it is a deliberate test defect for the DC screen")
    fields = {}
    for line in header[1:]:
        key, colon, value = line.partition(":")
        if colon and key in ("Defect", "Modelled as", "Missed by a DC screen because"):
            fields[key] = value.strip()
    if "Defect" not in fields:
        raise ValueError(f"{path}: no 'Defect:' line in its header")
    return {"name": path.stem, "defect": fields["Defect"], "missed_because": fields.get("Missed by a DC screen because")}


def read_limits(path):
    """{reading: (low, high, unit)} from the tester's limits; every reading must have its window."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file; make limits writes it")
    try:
        readings = json.loads(path.read_text())["readings"]
        limits = {name: (float(readings[name]["low"]), float(readings[name]["high"]), readings[name]["unit"]) for name in READINGS}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not the tester's limits ({error!r})") from None
    if bad := [name for name, (low, high, _) in limits.items() if not low < high]:
        raise ValueError(f"{path}: empty window for {', '.join(bad)}")
    return limits


def outside(readings, limits):
    """The readings outside their pass window. A reading that is missing is an error, never a pass."""
    if missing := [name for name in limits if name not in readings]:
        raise ValueError(f"no reading {', '.join(missing)}")
    return [name for name, (low, high, _) in limits.items() if not low <= readings[name] <= high]


def judge(patch, readings, limits):
    """(verdict, the readings outside their window) for one run; verdict is 'accepted', 'rejected' or 'failed: ...'."""
    out = outside(readings, limits)
    if patch is None:
        return ("accepted" if not out else "failed: the good die is rejected"), out
    if out:
        if patch["missed_because"]:
            return "failed: caught, but its patch says why a DC screen misses it", out
        return "rejected", out
    if not patch["missed_because"]:
        return "failed: missed, and its patch gives no reason", out
    return "accepted, a miss", out


def prepare(patch_path, folder):
    """A fresh copy of the tree in folder, with the patch applied; an error if it does not apply cleanly."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch_path is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-i", str(pathlib.Path(patch_path).resolve())],
                              cwd=folder, capture_output=True, text=True)
        if done.returncode != 0 or list(folder.rglob("*.rej")):
            raise ValueError(f"the patch does not apply: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")


def run_one(patch_path, out, corner, signoff):
    """(readings or None, failure or None, notes) for one copy of the tree."""
    name = CONTROL if patch_path is None else pathlib.Path(patch_path).stem
    folder = pathlib.Path(out).resolve() / name
    try:
        prepare(patch_path, folder)
    except (ValueError, OSError) as error:
        return None, str(error), []
    with open(folder / "screen.log", "w") as log:
        done = subprocess.run([signoff, "sim", CONFIG, "tester", "--corner", corner, "--schematic", "--out", "run"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    run_log = folder / "run" / "spec" / "tester" / corner / "run.log"
    if done.returncode != 0:
        return None, f"signoff sim exited {done.returncode}, see {folder / 'screen.log'}", []
    try:
        readings = read_run(run_log, fallback=True)
    except ValueError as error:
        return None, str(error), []
    notes = ["operating point by the transient fallback"] if "Transient op finished" in run_log.read_text(errors="replace") else []
    return readings, None, notes


def screen(patch_paths, limits, out, corner="tt", jobs=2, signoff="signoff"):
    """[(name, defect words, patch header or None, readings or None, verdict, outside, notes)], the control first."""
    patches = [read_patch(path) for path in patch_paths]
    if len({patch["name"] for patch in patches}) != len(patches) or CONTROL in {patch["name"] for patch in patches}:
        raise ValueError("two defect patches share a name, or one is named like the control")
    plan = [(None, None)] + list(zip(patch_paths, patches))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda item: run_one(item[0], pathlib.Path(out), corner, signoff), plan))
    results = []
    for (_, patch), (readings, failure, notes) in zip(plan, done):
        name = patch["name"] if patch else CONTROL
        words = patch["defect"] if patch else "none: the unpatched circuit, which must pass"
        if failure:
            results.append((name, words, patch, readings, f"failed: {failure}", [], notes))
            continue
        try:
            verdict, out_of = judge(patch, readings, limits)
        except ValueError as error:
            verdict, out_of = f"failed: {error}", []
        results.append((name, words, patch, readings, verdict, out_of, notes))
    return results


def _number(value):
    return f"{value:.5g}"


def table(results, limits, command, corner):
    names = list(limits)
    lines = [f"# Die-defect screen of the production tester",
             "",
             f"Generated by `make screen` ({command}); do not edit, run it again.",
             "",
             f"Each defect patch of tests/defects is applied with `patch -p1` to a copy of the circuits, and the tester bench "
             f"runs on that copy with `signoff sim {CONFIG} tester --corner {corner} --schematic`. The schematic core is used because "
             f"a patch edits cells/*.sp, which the extracted core would not see. Each reading is judged against its pass window "
             f"in review/tester_limits.json; a die with any reading outside its window is rejected.",
             "",
             "| defect | " + " | ".join(f"{name}, {limits[name][2]}" for name in names) + " | outside the window | verdict |",
             "|---|" + "---|" * (len(names) + 2),
             "| pass window | " + " | ".join(f"{_number(limits[name][0])} to {_number(limits[name][1])}" for name in names) + " | | |"]
    for name, _, _, readings, verdict, out_of, notes in results:
        cells = [(f"**{_number(readings[reading])}**" if reading in out_of else _number(readings[reading])) if readings else "" for reading in names]
        shown = verdict if not notes else f"{verdict} ({'; '.join(notes)})"
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {', '.join(out_of) or 'none'} | {shown} |")
    lines += ["", "| defect | what it is |", "|---|---|"]
    lines += [f"| {name} | {words} |" for name, words, *_ in results]
    misses = [(name, patch["missed_because"]) for name, _, patch, _, verdict, _, _ in results if verdict == "accepted, a miss"]
    lines += ["", "## Misses", ""]
    lines += [f"- {name}: {reason}" for name, reason in misses] or ["None: the DC screen rejects every defect here."]
    failed = [f"- {name}: {verdict}" for name, _, _, _, verdict, _, _ in results if verdict.startswith("failed")]
    if failed:
        lines += ["", "## Failed screen runs", "", *failed]
    return "\n".join(lines) + "\n"


def _patch_words(paths):
    """The patches as a command names them: FOLDER/*.patch when they are all of one folder's patches."""
    folders = {pathlib.Path(path).parent for path in paths}
    if len(folders) == 1 and sorted(map(pathlib.Path, paths)) == sorted(next(iter(folders)).glob("*.patch")):
        return f"{next(iter(folders))}/*.patch"
    return " ".join(paths)


def main():
    parser = argparse.ArgumentParser(description="die-defect screen of the production tester")
    parser.add_argument("patches", nargs="+")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--out", required=True, help="folder for the copies of the tree")
    parser.add_argument("--table", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("-j", type=int, default=2, dest="jobs")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args()
    command = (f"python3 review/screen.py --limits {arguments.limits} --out {arguments.out} --table {arguments.table} "
               + _patch_words(arguments.patches))
    try:
        limits = read_limits(arguments.limits)
        results = screen(sorted(arguments.patches), limits, arguments.out, arguments.corner, arguments.jobs, arguments.signoff)
    except (ValueError, OSError) as error:
        print(f"screen: {error}", file=sys.stderr)
        return 1
    text = table(results, limits, command, arguments.corner)
    pathlib.Path(arguments.table).write_text(text)
    print(text)
    failed = [name for name, _, _, _, verdict, _, _ in results if verdict.startswith("failed")]
    for name in failed:
        print(f"screen: {name} is a failed screen run", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
