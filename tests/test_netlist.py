import shutil
from pathlib import Path

import pytest

from copsig import loop_coefficient, read_netlist, unit_counts

CASES = Path(__file__).parent / "cases" / "netlists"


def edited(tmp_path, stem, old, new, count=1):
    for path in CASES.glob("*.spice"):
        shutil.copy(path, tmp_path)
    target = tmp_path / f"{stem}.spice"
    text = target.read_text()
    assert old in text
    target.write_text(text.replace(old, new, count))
    return tmp_path


def test_instances_and_continuation_lines():
    instances = read_netlist(CASES / "mos_array1.spice")["mos_array1"]
    first = instances[0]
    assert first.name == "XMCF1"
    assert first.pins == ["sum1", "vout1", "sum1", "vss"]
    assert first.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert first.parameters["w"] == "14"
    assert first.parameters["ad"] == "int((nf+1)/2) * W/nf * 0.29"
    assert first.parameters["m"] == "1"


def test_unit_counts():
    counts = unit_counts(CASES)
    assert counts == {"Cf1": 6, "Cin2": 2, "Cs": 4, "Cr1": 5, "Cr2": 2, "Cf2": 3}
    assert loop_coefficient(counts) == pytest.approx((2 / 6) * (5 / 2))


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="make netlists"):
        unit_counts(tmp_path)


@pytest.mark.parametrize(
    "stem, old, new, message",
    [
        ("mos_array1", "W=14", "W=15", "differ in W and L"),
        ("mim_array1", "XCR1 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11", "XCR1 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=12", "differ in W and L"),
        ("mos_array1", "mult=1", "mult=2", "mult=2"),
        ("mim_array2", "MF=1 m=1", "MF=1 m=3", "m=3"),
        ("mim_array1", "XCS1 cs_t cs_b", "XCS1 cs_b cs_t", "fits no capacitor"),
        ("mos_array1", "XMCI1 cin2_ch cin2_g", "XMCI1 cin2_g cin2_ch", "fits no capacitor"),
        ("mim_array2", ".subckt mim_array2", ".subckt other", "no subcircuit"),
    ],
)
def test_bad_netlist(tmp_path, stem, old, new, message):
    with pytest.raises(ValueError, match=message):
        unit_counts(edited(tmp_path, stem, old, new))


def test_capacitor_without_units(tmp_path):
    directory = edited(tmp_path, "mim_array2", "XCR", "XCD", 0)
    text = (directory / "mim_array2.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XCR")]
    (directory / "mim_array2.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="no units of Cr2"):
        unit_counts(directory)
