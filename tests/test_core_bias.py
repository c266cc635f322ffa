from pathlib import Path

import pytest

from copsig import read_netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.netlists
def test_bench_bias_matches_bias_cell():
    cell = read_netlist(ROOT / "build" / "bias.spice")["bias"]
    bench = read_netlist(ROOT / "benches" / "core1.inc")["core_bias"]
    assert bench == cell
