import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modulator  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 8e-6, 1e-9)


def wave(points):
    """Piecewise-linear waveform through (time, level) points on TIME."""
    times, levels = zip(*points)
    return np.interp(TIME, times, levels)


def pulses(starts, width=1e-6, edge=1e-9):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, VDD), (start + width, VDD), (start + width + edge, 0.0)]
    return wave(points + [(TIME[-1], 0.0)])


def rst_falling_at(time):
    return wave([(0.0, VDD), (time, VDD), (time + 2e-9, 0.0), (TIME[-1], 0.0)])


# phi2d high from 1, 3 and 5 us; selp rises late at 1.5 and 3.5 us and on time at 5.005 us
PHI2D = pulses([1e-6, 3e-6, 5e-6])
SELP = pulses([1.5e-6, 3.5e-6, 5.005e-6], width=0.3e-6)
SELN = pulses([5.5e-6], width=0.3e-6)


def test_release_time():
    release = modulator.release_time(TIME, rst_falling_at(2.5e-6), VDD)
    assert release == pytest.approx(2.501e-6, abs=1e-12)


@pytest.mark.parametrize("rst, count", [(np.full(TIME.size, VDD), 0), (pulses([1e-6, 3e-6]), 2)])
def test_release_time_needs_one_falling_edge(rst, count):
    with pytest.raises(SystemExit, match=f"{count} falling edges of rst"):
        modulator.release_time(TIME, rst, VDD)


@pytest.mark.parametrize("release, count", [(0.0, 3), (2.5e-6, 2), (4e-6, 1), (6e-6, 0)])
def test_select_changes_count_from_release(release, count):
    assert modulator.select_changes(TIME, PHI2D, [SELP, SELN], VDD, release) == count


def test_select_changes_each_line():
    assert modulator.select_changes(TIME, PHI2D, [SELN, SELP], VDD, 2.5e-6) == 2
    assert modulator.select_changes(TIME, PHI2D, [SELP], VDD, 2.5e-6) == 1


@pytest.mark.parametrize("release, count", [(0.0, 3), (2.5e-6, 2), (3.5e-6, 1)])
def test_wrong_decisions_count_from_release(release, count):
    vmid = 0.9
    strobes = np.arange(1, 5) * 1e-6
    vout2 = np.full(TIME.size, vmid + 0.05)
    vmids = np.full(strobes.size, vmid)
    # vout2 is above vmid throughout, so every -1 is wrong
    bits = np.array([-1, 1, -1, -1])
    assert modulator.wrong_decisions_after(release, bits, TIME, vout2, vmids, strobes) == count


# cycles of 2 us from 0.5 us; phi2d high from 1.6 to 2.4 us in each, selp in the
# first two cycles and seln in the third
STARTS = np.array([0.5e-6, 2.5e-6, 4.5e-6])
PHI2D_CYCLES = pulses(STARTS + 1.1e-6, width=0.8e-6)
SELP_CYCLES = pulses(STARTS[:2] + 1.1e-6, width=0.8e-6)
SELN_CYCLES = pulses(STARTS[2:] + 1.1e-6, width=0.8e-6)


def test_applied_selections():
    applied = modulator.applied_selections(TIME, PHI2D_CYCLES, SELP_CYCLES, SELN_CYCLES, STARTS, 2e-6, VDD)
    assert list(applied) == [1, 1, -1]
    swapped = modulator.applied_selections(TIME, PHI2D_CYCLES, SELN_CYCLES, SELP_CYCLES, STARTS, 2e-6, VDD)
    assert list(swapped) == [-1, -1, 1]


def test_applied_selections_reject_both_lines_high():
    with pytest.raises(ValueError, match="both high"):
        modulator.applied_selections(TIME, PHI2D_CYCLES, SELP_CYCLES, SELP_CYCLES, STARTS, 2e-6, VDD)


def test_applied_selections_reject_a_missing_phi2d_pulse():
    phi2d = pulses(STARTS[:2] + 1.1e-6, width=0.8e-6)
    with pytest.raises(ValueError, match="0 rising edges of phi2d"):
        modulator.applied_selections(TIME, phi2d, SELP_CYCLES, SELN_CYCLES, STARTS, 2e-6, VDD)


@pytest.mark.parametrize("bits, count", [([1, 1, -1], 0), ([1, -1, -1], 1), ([-1, -1, 1], 3)])
def test_feedback_mismatches(bits, count):
    assert modulator.feedback_mismatches(np.array(bits), np.array([1, 1, -1])) == count


def test_feedback_mismatches_need_one_selection_a_bit():
    with pytest.raises(ValueError, match="3 bits for 2 selections"):
        modulator.feedback_mismatches(np.array([1, 1, -1]), np.array([1, 1]))
