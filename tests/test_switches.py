import shutil
from pathlib import Path

import pytest

from copsig.netlist import check_transmission_gate, read_subcircuits, switch_classes

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ROOT / "cells"
CASES = Path(__file__).parent / "cases" / "switches"
TOP = CELLS / "copsig.spice"
INTEGRATORS = [CELLS / "integrator1.spice", CELLS / "integrator2.spice"]

pytestmark = pytest.mark.netlists

EXPECTED = {
    "integrator1.xsrp_vg": ("right plate", "phi1"),
    "integrator1.xsrp_sum": ("right plate", "phi2"),
    "integrator1.xscs_in": ("left plate", "phi1d"),
    "integrator1.xscs_mid": ("left plate", "phi2d"),
    "integrator1.xscr_mid": ("left plate", "phi1d"),
    "integrator1.xscr_p": ("left plate", "selp"),
    "integrator1.xscr_n": ("left plate", "seln"),
    "integrator1.xsrst_out": ("reset", "rst"),
    "integrator1.xsrst_sum": ("reset", "rst"),
    "integrator2.xsrp_vg": ("right plate", "phi1"),
    "integrator2.xsrp_sum": ("right plate", "phi2"),
    "integrator2.xsg_in": ("left plate", "phi1d"),
    "integrator2.xsg_cap": ("left plate", "phi2d"),
    "integrator2.xscr_mid": ("left plate", "phi1d"),
    "integrator2.xscr_p": ("left plate", "selp"),
    "integrator2.xscr_n": ("left plate", "seln"),
    "integrator2.xsrst_out": ("reset", "rst"),
    "integrator2.xsrst_sum": ("reset", "rst"),
}


@pytest.fixture
def leaves(tmp_path):
    if not (BUILD / "tg_s.spice").is_file():
        pytest.fail(f"no leaf netlists in {BUILD}, run `make netlists` first")
    directory = tmp_path / "leaves"
    directory.mkdir()
    for path in BUILD.glob("*.spice"):
        shutil.copy(path, directory)
    return directory


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    target = tmp_path / source.name
    target.write_text(text.replace(old, new, 1))
    return target


@pytest.mark.parametrize("cell", ["tg_s", "tg_m", "tg_l"])
def test_leaf_gates_carry_their_dummies(leaves, cell):
    check_transmission_gate(read_subcircuits(leaves / f"{cell}.spice")[cell])


def test_classes_and_phases_of_the_integrators(leaves):
    assert switch_classes(TOP, INTEGRATORS, leaves) == EXPECTED


def test_right_plate_switch_on_phi1d_is_refused(leaves):
    case = CASES / "integrator1_right_plate_on_phi1d.spice"
    with pytest.raises(ValueError, match="integrator1 xsrp_vg: right plate switch on phi1d"):
        switch_classes(TOP, [case, INTEGRATORS[1]], leaves)


def test_left_plate_switch_on_phi1_is_refused(leaves):
    case = CASES / "integrator1_left_plate_on_phi1.spice"
    with pytest.raises(ValueError, match="integrator1 xscs_in: left plate switch on phi1,"):
        switch_classes(TOP, [case, INTEGRATORS[1]], leaves)


def test_gate_without_its_pmos_dummy_is_refused(leaves):
    case = CASES / "tg_s_no_pmos_dummy.spice"
    with pytest.raises(ValueError, match="tg_s: no p-channel dummy on b"):
        check_transmission_gate(read_subcircuits(case)["tg_s"])
    shutil.copy(case, leaves / "tg_s.spice")
    with pytest.raises(ValueError, match="tg_s: no p-channel dummy on b"):
        switch_classes(TOP, INTEGRATORS, leaves)


def test_dummy_of_full_size_is_refused(leaves):
    case = CASES / "tg_m_full_dummy.spice"
    with pytest.raises(ValueError, match="tg_m: dummy XMND is W=4 L=0.15, expected half of XMN, W=2"):
        check_transmission_gate(read_subcircuits(case)["tg_m"])
    shutil.copy(case, leaves / "tg_m.spice")
    with pytest.raises(ValueError, match="dummy XMND is W=4"):
        switch_classes(TOP, INTEGRATORS, leaves)


@pytest.mark.parametrize("old, new, message", [
    ("xsrst_out vmid cf2_b rst rstb", "xsrst_out vmid cf2_b phi1 phi1b", "xsrst_out: reset switch on phi1"),
    ("xsg_in vout1 cin2_g phi1d phi1db", "xsg_in vout1 cin2_g phi1d phi2db", "phi1d and phi2db are not complements"),
    ("xsg_cap vcap cin2_g phi2d phi2db", "xsg_cap cin2_g vcap phi2d phi2db", "xsg_cap: side b, where the dummies sit"),
    ("xsrp_vg vg cin2_ch phi1 phi1b vdd vss tg_m", "xsrp_vg vg cin2_ch phi1 phi1b vss vdd tg_m", "supplies on vss and vdd"),
])
def test_second_integrator_slips(tmp_path, leaves, old, new, message):
    case = edited(tmp_path, INTEGRATORS[1], old, new)
    with pytest.raises(ValueError, match=message):
        switch_classes(TOP, [INTEGRATORS[0], case], leaves)


def test_classes_follow_connectivity_not_names(tmp_path, leaves):
    # the switch named like a right-plate switch drives Cs's left plate, and is judged as one
    case = edited(tmp_path, INTEGRATORS[0], "xscs_in vin csb phi1d phi1db vdd vss tg_l",
                  "xsrp_in vin csb phi1 phi1b vdd vss tg_l")
    with pytest.raises(ValueError, match="xsrp_in: left plate switch on phi1,"):
        switch_classes(TOP, [case, INTEGRATORS[1]], leaves)


def test_bare_device_on_a_plate_is_refused(tmp_path, leaves):
    case = edited(tmp_path, INTEGRATORS[0], "xscs_mid vmid csb phi2d phi2db vdd vss tg_l",
                  "xscs_mid vmid phi2d csb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58")
    with pytest.raises(ValueError, match="xscs_mid: sky130_fd_pr__nfet_01v8_lvt on a capacitor is no transmission gate"):
        switch_classes(TOP, [case, INTEGRATORS[1]], leaves)


def test_capacitor_without_a_switched_plate_is_refused(tmp_path, leaves):
    case = edited(tmp_path, INTEGRATORS[0], "xsrp_sum rp1 sum1 phi2 phi2b vdd vss tg_s\n", "")
    with pytest.raises(ValueError, match="Cs: 0 plates switched to a summing node"):
        switch_classes(TOP, [case, INTEGRATORS[1]], leaves)


@pytest.mark.parametrize("old, new, message", [
    ("XMPD b en b vdd", "XMPD b enb b vdd", "XMPD gated from enb"),
    ("XMND b enb b vss", "XMND a enb b vss", "XMND gated from enb"),
    ("XMND b enb b vss sky130_fd_pr__nfet_01v8_lvt", "XMND b enb b vss sky130_fd_pr__nfet_01v8", "XMND is no"),
    ("XMN a en b vss", "XMN a en a vss", "neither a to b nor a dummy on b"),
    (".subckt tg_l a b en enb vdd vss", ".subckt tg_l b a en enb vdd vss", "ports b a en"),
])
def test_garbled_gates_are_refused(tmp_path, leaves, old, new, message):
    case = edited(tmp_path, leaves / "tg_l.spice", old, new)
    with pytest.raises(ValueError, match=message):
        check_transmission_gate(read_subcircuits(case)["tg_l"])


def test_missing_leaf_netlist(leaves):
    (leaves / "ota1.spice").unlink()
    with pytest.raises(FileNotFoundError, match="make netlists"):
        switch_classes(TOP, INTEGRATORS, leaves)
