import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_post(module, folder):
    """Run a post script as signoff does, returning (exit code, figures, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr


def run_deck(folder, deck):
    """Run one ngspice deck in its folder on one thread, failing on any error it logs."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=300)
    text = (folder / "run.log").read_text()
    assert done.returncode == 0 and "error" not in text.lower(), text


@pytest.fixture
def post():
    return run_post


@pytest.fixture(scope="session")
def case(tmp_path_factory):
    """Run a case deck of tests/cases in a fresh folder and return the folder, once a session."""
    made = {}

    def make(name):
        if name not in made:
            folder = tmp_path_factory.mktemp(name)
            shutil.copy(CASES / name / f"{name}.sp", folder)
            run_deck(folder, f"{name}.sp")
            made[name] = folder
        return made[name]

    return make
