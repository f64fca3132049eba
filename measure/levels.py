import os
import re
import shutil
import subprocess
from pathlib import Path

LOOP = re.compile(r"(?m)^foreach (\w+) (.+)$")
COUNTER = "let level = 1\n"
NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*\S+\s*$")
ECHOED = re.compile(r'(?m)^echo "?([A-Za-z_]\w*) =')
# a level of the longest sweep runs well under an hour at the slowest corner
MINUTES = 60


class LevelError(ValueError):
    pass


def split(text):
    """One deck a level of a deck's single level loop, each numbering its outputs as the whole deck would."""
    loops = LOOP.findall(text)
    if len(loops) != 1 or text.count(COUNTER) != 1:
        raise LevelError(f"the deck holds {len(loops)} level loops and {text.count(COUNTER)} level counters, "
                         "expected one of each")
    variable, values = loops[0]
    decks = []
    for number, value in enumerate(values.split(), start=1):
        deck = LOOP.sub(f"foreach {variable} {value}", text)
        decks.append(deck.replace(COUNTER, f"let level = {number}\n"))
    return decks


def once(text):
    """Names that the deck prints before its level loop."""
    loop = LOOP.search(text)
    return set(ECHOED.findall(text[: loop.start()] if loop else text))


def jobs(limit=None):
    """Decks to run at once: SIGNOFF_JOBS where it is set, else the machine's cores."""
    value = os.environ.get("SIGNOFF_JOBS") if limit is None else limit
    try:
        return max(1, int(float(value or os.cpu_count() or 1)))
    except ValueError:
        raise LevelError(f"SIGNOFF_JOBS of '{value}' is no number") from None


def _start(work, name, text, shared):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / f"{name}.sp").write_text(text)
    for path in shared:
        shutil.copy(path, work / Path(path).name)
    log = open(work / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    return work, name, log, process


def _finish(run):
    work, name, log, process = run
    try:
        code = process.wait(timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        return f"{name}.sp in {work} had not finished after {MINUTES} minutes"
    finally:
        log.close()
    path = work / f"{name}.log"
    if code != 0:
        return f"ngspice exited with {code} on {name}.sp, see {path}"
    for line in path.read_text(errors="replace").splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            return f"{name}.sp in {work}: {line.strip()}"
    return None


def run(decks, shared, limit=None):
    """Run (folder, name, text) decks side by side, each in its folder beside copies of the shared files."""
    waiting, running, problems = list(decks), [], []
    most = jobs(limit)
    while waiting or running:
        while waiting and len(running) < most:
            running.append(_start(*waiting.pop(0), shared))
        problem = _finish(running.pop(0))
        if problem:
            problems.append(problem)
    if problems:
        raise LevelError("; ".join(problems))


def level_folder(folder, number):
    return Path(folder) / f"level{number}"


def merge(folder, name, text, count):
    """One log in folder from the level decks' logs, the lines printed before the loop once, and their outputs."""
    folder = Path(folder)
    shared = once(text)
    lines = []
    first = {}
    for number in range(1, count + 1):
        work = level_folder(folder, number)
        for line in (work / f"{name}.log").read_text(errors="replace").splitlines():
            found = NAMED.match(line)
            if not found or found.group(1) not in shared:
                lines.append(line)
            elif number == 1:
                first[found.group(1)] = line.strip()
                lines.append(line)
            elif first.get(found.group(1)) != line.strip():
                raise LevelError(f"{work / f'{name}.log'}: '{line.strip()}' differs from the first level's")
        for output in work.iterdir():
            if output.suffix == ".txt":
                target = folder / output.name
                if target.exists():
                    raise LevelError(f"{output.name} is written by more than one level")
                shutil.move(output, target)
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
