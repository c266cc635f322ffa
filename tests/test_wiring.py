import os
import subprocess
import sys
from pathlib import Path

import pytest

from copsig.wiring import WiringError, read_wiring, wiring_figures

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "wiring.spice"


def measure(tmp_path, text):
    path = tmp_path / "wiring.spice"
    path.write_text(text)
    return wiring_figures(*read_wiring(path))


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


def test_known_answer():
    found = wiring_figures(*read_wiring(CASE))
    assert found["sum1_wiring_ff"] == pytest.approx(151.3)
    assert found["output_wiring_ff"] == pytest.approx(371.0)
    assert found["rp1_clock_ff"] == pytest.approx(0.7)
    assert found["sum1_clock_ff"] == pytest.approx(0.9)
    assert found["cin2_wiring_mismatch_pct"] == pytest.approx(0.01)
    assert found["rp1_clock_imbalance_ff"] == pytest.approx(1.0)


def test_other_subcircuits_ignored(tmp_path):
    text = CASE.read_text().replace("C1 rp1 phi1 1p", "C1 rp1 phi1 1p\nC2 cf1_g vss 1p")
    assert measure(tmp_path, text)["output_wiring_ff"] == pytest.approx(371.0)


@pytest.mark.parametrize("first, second", [("3e-16", "7e-16"), ("7e-16", "3e-16")])
def test_largest_clock_in_either_order(tmp_path, first, second):
    text = edited("Cw7 rp1 phi1 3e-16\nCw8 rp1 phi2 7e-16", f"Cw7 rp1 phi1 {first}\nCw8 rp1 phi2 {second}")
    assert measure(tmp_path, text)["rp1_clock_ff"] == pytest.approx(0.7)


@pytest.mark.parametrize("line, complement", [("phi2", "phi2b"), ("phi2b", "phi2")])
def test_complement_cancels_in_either_order(tmp_path, line, complement):
    text = edited("Cw8 rp1 phi2 7e-16", f"Cw8 rp1 {line} 7e-16\nCw16 rp1 {complement} 5e-16\nCw17 rp1 phi1b 3e-16")
    assert measure(tmp_path, text)["rp1_clock_imbalance_ff"] == pytest.approx(0.2)


def test_cin2_short_of_cf1_reads_negative(tmp_path):
    text = edited("Cw13 cin2_g cin2_ch 20.4f", "Cw13 cin2_g cin2_ch 19.6f")
    assert measure(tmp_path, text)["cin2_wiring_mismatch_pct"] == pytest.approx(-0.01)


def test_missing_net_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if "rp1" not in line or "copsig" in line)
    with pytest.raises(WiringError, match="rp1"):
        measure(tmp_path, text)


def test_missing_clock_port_fails(tmp_path):
    text = edited(" selnb rst rstb", " rst rstb")
    with pytest.raises(WiringError, match="selnb"):
        measure(tmp_path, text)


@pytest.mark.parametrize("broken", ["Cw5 sum1 phi2", "Cw5 sum1 phi2 0.4x", "Cw5 sum1 0.4f", "Cw5 sum1 sum1 0.4f"])
def test_garbled_capacitor_fails(tmp_path, broken):
    with pytest.raises(WiringError):
        measure(tmp_path, edited("Cw5 sum1 phi2 0.4f", broken))


def test_no_subcircuit_fails(tmp_path):
    with pytest.raises(WiringError, match="no subcircuit"):
        measure(tmp_path, CASE.read_text().replace("integrator1", "integrator9"))


def run_bench(netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist),
                       PYTHONPATH=os.pathsep.join([str(ROOT / "python"), os.environ.get("PYTHONPATH", "")]))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wiring.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_bench_prints_figures():
    result = run_bench(CASE)
    assert result.returncode == 0, result.stderr
    assert "output_wiring_ff = 371.0000" in result.stdout
    assert "cpu_s = " in result.stdout


def test_bench_fails_on_missing_net(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(edited(" selnb rst rstb", " rst rstb"))
    result = run_bench(path)
    assert result.returncode != 0
    assert "selnb" in result.stderr


def test_bench_fails_without_netlist(tmp_path):
    assert run_bench(tmp_path / "absent.spice").returncode != 0
