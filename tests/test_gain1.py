import sys
from pathlib import Path

import pytest

from copsig import read_netlist
from copsig.netlist import parse_instance

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gain1  # noqa: E402


@pytest.mark.netlists
@pytest.mark.parametrize("name, prefix", [("Cf1", "XMCF"), ("Cin2", "XMCI")])
def test_cv_units_sized_as_in_mos_array1(name, prefix):
    units = [unit for unit in read_netlist(ROOT / "build" / "mos_array1.spice")["mos_array1"]
             if unit.name.startswith(prefix)]
    line = parse_instance(gain1.unit_line(name))
    assert line.pins == ["d", "g", "s", "b"]
    assert units and all(line.model == unit.model and line.parameters == unit.parameters for unit in units)
