import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 512e3


def write_steps(directory, stop, spoil=None):
    time = np.linspace(0, stop, 4001)
    vout1 = 1.1 + 0.1 * np.sin(2 * np.pi * time / (20 * PERIOD))
    vout2 = 0.9 - 0.2 * np.sin(2 * np.pi * time / (20 * PERIOD))
    if spoil is not None:
        vout1[spoil] = np.nan
    rows = ["time v(clk) v(xdut.vout1) v(xdut.vout2)"]
    rows += [f"{t:.10e} 0 {a:.6e} {b:.6e}" for t, a, b in zip(time, vout1, vout2)]
    (directory / "steps.txt").write_text("\n".join(rows) + "\n")


def steps_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory),
                       PYTHONPATH=os.pathsep.join([str(ROOT / "python"), os.environ.get("PYTHONPATH", "")]))
    return subprocess.run([sys.executable, "benches/steps_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_steps_record_to_the_end_of_cycle_50(tmp_path):
    # cycle 50 ends 55.5 periods into the run, 108.398 us
    write_steps(tmp_path, 108.4e-6)
    result = steps_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vout1_max_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["vout1_min_v"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["vout2_min_v"]) == pytest.approx(0.7, abs=1e-3)


def test_steps_record_cut_short_fails(tmp_path):
    write_steps(tmp_path, 100e-6)
    result = steps_post(tmp_path)
    assert result.returncode != 0
    assert "does not cover cycles 1 to 50" in result.stderr


def test_steps_record_with_nan_fails(tmp_path):
    write_steps(tmp_path, 108.4e-6, spoil=1000)
    result = steps_post(tmp_path)
    assert result.returncode != 0
    assert "holds nan" in result.stderr
