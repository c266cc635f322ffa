import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from copsig.netlist import MIM
from copsig.plates import plate_capacitance, plate_nets, read_plates

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plates.spice"
LEAVES = ROOT / "tests" / "cases" / "netlists"
NETS = {"Cs": ("rp1", "csb"), "Cr1": ("rp1", "crb")}
LARGE = (MIM, 7.2, 7.2)
SMALL = (MIM, 5.0, 5.0)
FARADS = {LARGE: 100e-15, SMALL: 50e-15}
SMALL_UNIT = f"X10 rp1 crb {MIM} l=5 w=5"

sys.path.insert(0, str(ROOT / "benches"))
import gain1  # noqa: E402


def measure(tmp_path, text):
    path = tmp_path / "plates.spice"
    path.write_text(text)
    return read_plates(path, NETS)


def edited(old, new):
    text = CASE.read_text()
    assert old in text
    return text.replace(old, new)


def test_nets_from_the_schematic():
    assert plate_nets(ROOT / "cells" / "integrator1.spice", LEAVES) == NETS


def test_nets_without_leaf_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="make netlists"):
        plate_nets(ROOT / "cells" / "integrator1.spice", tmp_path)


def test_nets_without_cell(tmp_path):
    path = tmp_path / "integrator1.spice"
    path.write_text((ROOT / "cells" / "integrator1.spice").read_text().replace("integrator1", "integrator9"))
    with pytest.raises(ValueError, match="no subcircuit integrator1"):
        plate_nets(path, LEAVES)


def test_known_answer():
    plates = read_plates(CASE, NETS)
    assert dict(plates["Cs"].units) == {LARGE: 4}
    assert dict(plates["Cr1"].units) == {LARGE: 5, SMALL: 1}
    assert plates["Cs"].wiring == pytest.approx(40e-15)
    assert plates["Cr1"].wiring == pytest.approx(50e-15)
    cs = plate_capacitance(plates["Cs"], FARADS)
    cr1 = plate_capacitance(plates["Cr1"], FARADS)
    assert cs == pytest.approx(440e-15)
    assert cr1 == pytest.approx(600e-15)
    assert cs / cr1 == pytest.approx(440 / 600)


def test_other_subcircuits_ignored(tmp_path):
    unit = "X2 rp1 csb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2"
    text = CASE.read_text().replace("C0 rp1 csb 1p", f"C0 rp1 csb 1p\n{unit}")
    plates = measure(tmp_path, text)
    assert dict(plates["Cs"].units) == {LARGE: 4}
    assert plates["Cs"].wiring == pytest.approx(40e-15)


@pytest.mark.parametrize("first, second", [("rp1 crb", "crb rp1"), ("crb rp1", "rp1 crb")])
def test_wiring_summed_in_either_order(tmp_path, first, second):
    text = edited("Cw1 rp1 crb 30f\nCw2 crb rp1 2e-14", f"Cw1 {first} 30f\nCw2 {second} 2e-14")
    assert measure(tmp_path, text)["Cr1"].wiring == pytest.approx(50e-15)


def test_no_wiring_reads_zero(tmp_path):
    text = edited("Cw0 csb rp1 4e-14\n", "")
    assert measure(tmp_path, text)["Cs"].wiring == 0


@pytest.mark.parametrize("old, new, message", [
    (SMALL_UNIT, SMALL_UNIT + "x", "w='5x'"),
    (SMALL_UNIT, SMALL_UNIT[:-4], "no w"),
    (SMALL_UNIT, SMALL_UNIT[:-1] + "0", "w=0"),
    (SMALL_UNIT, SMALL_UNIT + " m=2", "one by one"),
    ("X10 rp1 crb sky130_fd_pr__cap_mim_m3_1", "X10 rp1 crb vss sky130_fd_pr__cap_mim_m3_1", "3 pins"),
    ("Cw0 csb rp1 4e-14", "Cw0 csb rp1 4e-14x", "not a capacitance"),
    ("Cw0 csb rp1 4e-14", "Cw0 csb rp1", "two nets and a value"),
    (".subckt integrator1", ".subckt integrator9", "no subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        measure(tmp_path, edited(old, new))


def test_array_without_units_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if " csb sky130" not in line
                     and not line.startswith("X3 ") and not line.startswith("+ w=7.2"))
    with pytest.raises(ValueError, match="between the plates of Cs"):
        measure(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        read_plates(tmp_path / "absent.spice", NETS)


@pytest.mark.parametrize("farads", [{LARGE: 100e-15}, {LARGE: 100e-15, SMALL: math.nan},
                                    {LARGE: 100e-15, SMALL: -50e-15}])
def test_unit_without_capacitance_fails(farads):
    with pytest.raises(ValueError, match="unit of 5 by 5 um"):
        plate_capacitance(read_plates(CASE, NETS)["Cr1"], farads)


def test_bench_deck_and_log():
    deck = gain1.mim_deck("header.spice", [SMALL, LARGE])
    assert f"xmim_0 top_0 bottom_0 {MIM} w=5 l=5" in deck
    assert f"xmim_1 top_1 bottom_1 {MIM} w=7.2 l=7.2" in deck
    assert gain1.unit_farads("mim 1 1.08E-13\nmim 0 5.4E-14\n", [SMALL, LARGE]) == {SMALL: 5.4e-14, LARGE: 1.08e-13}


@pytest.mark.parametrize("log", ["mim 0 5.4E-14\n", "mim 0 5.4E-14\nmim 1 abc\n",
                                 "mim 0 5.4E-14\nmim 2 1.08E-13\n", "mim 0 5.4E-14\nmim 1 nan\n"])
def test_bench_log_short_or_garbled_fails(log):
    with pytest.raises(gain1.blocks.BlockError):
        gain1.unit_farads(log, [SMALL, LARGE])


@pytest.mark.netlists
def test_bench_fails_on_garbled_extraction(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(edited("Cw0 csb rp1 4e-14", "Cw0 csb rp1 4e-14x"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_VDD="1.8",
                       PYTHONPATH=os.pathsep.join([str(ROOT / "python"), os.environ.get("PYTHONPATH", "")]))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gain1.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not a capacitance" in result.stderr
