import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402


def test_cv_fit_recovers_a_quadratic():
    levels = blocks.GATE_LEVELS
    dv = levels - blocks.VCAP
    c0, k1, k2 = blocks.fit_cv(levels, 40e-12 * (1 + 0.2 * dv - 0.5 * dv**2))
    assert (c0, k1, k2) == pytest.approx((40e-12, 0.2, -0.5), rel=1e-6)


def gain_log(first, second):
    return "\n".join(f"gain {level:g} {a} {b}"
                     for level, a, b in zip(blocks.OUTPUT_LEVELS, first, second))


def test_output_limits_each_side():
    levels = blocks.OUTPUT_LEVELS
    first = np.where((levels >= 0.4) & (levels <= 1.55), 8000.0, 3.0)
    second = np.where((levels >= 0.3) & (levels <= 1.35), 9000.0, 5.0)
    limits = blocks.output_limits(gain_log(first, second), (1.125, 0.9))
    assert limits[0] == pytest.approx((0.4, 1.55))
    assert limits[1] == pytest.approx((0.3, 1.35))


def test_output_limits_need_every_level():
    text = gain_log(np.ones(5), np.ones(5))
    with pytest.raises(blocks.BlockError, match="output levels"):
        blocks.output_limits(text, (1.125, 0.9))


def mismatch_log(ota, comparator):
    lines = [f"ota1_offset {k} {value}" for k, value in enumerate(ota)]
    lines += [f"comparator_offset {k} {value - 2.5e-4} {value + 2.5e-4}" for k, value in enumerate(comparator)]
    return "\n".join(lines)


def test_mismatch_offsets_read_back():
    ota = np.linspace(-1e-3, 1e-3, blocks.INSTANCES)
    comparator = np.round(np.linspace(-5e-3, 4e-3, blocks.INSTANCES) / 5e-4) * 5e-4 + 2.5e-4
    read_ota, read_comparator = blocks.mismatch_offsets(mismatch_log(ota, comparator), blocks.INSTANCES)
    np.testing.assert_allclose(read_ota, ota)
    np.testing.assert_allclose(read_comparator, comparator)


def test_shared_draw_is_refused():
    ota = np.full(blocks.INSTANCES, 3e-4)
    comparator = np.linspace(-5e-3, 5e-3, blocks.INSTANCES)
    with pytest.raises(blocks.BlockError, match="repeat"):
        blocks.mismatch_offsets(mismatch_log(ota, comparator), blocks.INSTANCES)


def test_missing_and_railed_offsets():
    ota = np.linspace(-1e-3, 1e-3, blocks.INSTANCES)
    comparator = np.linspace(-5e-3, 5e-3, blocks.INSTANCES)
    with pytest.raises(blocks.BlockError, match="expected"):
        blocks.mismatch_offsets(mismatch_log(ota[:-1], comparator), blocks.INSTANCES)
    comparator[3] = blocks.SEARCH_SPAN - 2.5e-4
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.mismatch_offsets(mismatch_log(ota, comparator), blocks.INSTANCES)


def test_charge_deck_for_the_core_alone():
    cells = blocks.charge_deck("h.spice", "n.spice", 1.8)
    core = blocks.charge_deck("h.spice", "n.spice", 1.8, core=True)
    assert "vbp vbpc vbn vbnc bias\n" in cells and "tg_l" in cells and "core1.inc" not in cells
    assert "vbp vbpc vbn vbnc core_bias\n" in core and "next_stage" in core
    assert "tg_" not in core and " bias\n" not in core
    assert f".include {blocks.ROOT / 'benches' / 'core1.inc'}" in core.splitlines()
    # both decks run the same three integrators on the same selections
    strip = {"xbias", "xsg_", "xsrp_", "xnext", "+ phi1", ".include", "* Cin2"}
    assert [line for line in cells.splitlines() if not any(line.startswith(s) for s in strip)] == \
        [line for line in core.splitlines() if not any(line.startswith(s) for s in strip)]


def test_comparator_deck_neighbours():
    deck = blocks.comparator_mismatch_deck("h.spice", "n.spice", 1.8, count=3)
    assert "vbp vbpc vbn vbnc bias\n" in deck and "sky130_fd_pr__nfet" not in deck
    for k in range(3):
        assert f"xdac_{k} vdd 0 q_{k} phi2d phi1 " in deck
        assert f"xbuf_{k} dl_{k} 0 0 vdd vdd bit_{k} sky130_fd_sc_hd__buf_2" in deck
        assert f"cq_{k}" not in deck and f"cqb_{k}" not in deck
    strobe = next(line for line in deck.splitlines() if line.startswith("vstrobe"))
    values = [float(value) for value in strobe[strobe.index("(") + 1:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rise = times[(levels > 0) & (levels < 1.8)]
    assert times[levels == 1.8][0] - times[levels == 0][-1] == pytest.approx(2e-9)
    assert rise.size == 3 and np.all(np.diff(levels) >= 0)
