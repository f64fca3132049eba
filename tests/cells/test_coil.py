import shutil
import subprocess
from pathlib import Path

import numpy as np

from measure.wrdata import read

COIL = Path(__file__).resolve().parents[2] / "cells" / "coil.sp"
COILS = {"a": ("30p", 30e-12), "b": ("1n", 1e-9)}
DECK = """coil impedance
.include {coil}
i_a 0 a dc 0 ac 1
x_a a 0 coil l={a}
i_b 0 b dc 0 ac 1
x_b b 0 coil l={b}
.control
ac lin 150 1e9 150e9
set wr_vecnames
set wr_singlescale
wrdata coil.txt v(a) v(b)
.endc
.end
"""


def impedance(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "coil.sp").write_text(DECK.format(coil=COIL, a=COILS["a"][0], b=COILS["b"][0]))
    result = subprocess.run([ngspice, "-b", "coil.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stdout + result.stderr
    return read(tmp_path / "coil.txt", ["frequency", "v(a)", "v(b)"])


def test_coil_q(tmp_path):
    data = impedance(tmp_path)
    frequency = data["frequency"]

    def at(ghz):
        row = int(np.argmin(np.abs(frequency - ghz * 1e9)))
        assert abs(frequency[row] - ghz * 1e9) < 1e3
        return row

    for node, (value, henry) in COILS.items():
        z = data[f"v({node})"]
        q = z.imag / z.real
        print(f"l = {value}: " + ", ".join(f"Q({ghz} GHz) = {q[at(ghz)]:.2f}" for ghz in (1, 10, 77, 150)))

        band = [at(ghz) for ghz in (60, 70, 77, 90, 110, 130, 150)]
        assert np.all((q[band] >= 14) & (q[band] <= 16)), q[band]
        assert z.real[at(10)] < z.real[at(77)]

        inductance = z.imag[at(77)] / (2 * np.pi * 77e9)
        assert abs(inductance / henry - 1) < 0.01
