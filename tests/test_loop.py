from pathlib import Path

import numpy as np
import pytest

from copsig import ideal_loop, loop_coefficient, sndr, unit_counts

BUILD = Path(__file__).parents[1] / "build"
FS = 512e3
FULL_SCALE = 0.8
U1_WINDOW = 11.9


def test_first_cycles_by_hand():
    u1, u2, decision = ideal_loop(np.full(3, 0.4), 0.5)
    np.testing.assert_array_equal(decision, [1, -1, -1])
    np.testing.assert_allclose(u1, [-0.6, 0.8, 2.2])
    np.testing.assert_allclose(u2, [-1.0, -0.3, 1.1])


@pytest.mark.parametrize("level", [-0.6, 0.3, 0.9])
def test_decisions_average_to_the_input(level):
    u1, u2, decision = ideal_loop(np.full(4000, FULL_SCALE * level), 0.5)
    assert decision.mean() == pytest.approx(FULL_SCALE * level, abs=2e-3)


def test_clip():
    u1, u2, decision = ideal_loop(np.full(200, 0.8), 0.5, limit=1.5)
    assert np.abs(u2).max() == pytest.approx(1.5)


def test_runs_at_once_match_runs_alone():
    x = np.array([np.full(50, 0.2), np.full(50, -0.7)])
    together = ideal_loop(x, 0.5)
    for row in range(2):
        for joint, alone in zip(together, ideal_loop(x[row], 0.5)):
            np.testing.assert_array_equal(joint[row], alone)


def test_noise_shaping():
    length = 2**16
    x = 0.4 * np.sin(2 * np.pi * 37 * np.arange(length) / length)
    u1, u2, decision = ideal_loop(x, 0.5)
    assert sndr(decision, FS) > 90


@pytest.mark.netlists
def test_state_ranges_with_drawn_counts():
    missing = [name for name in ("mos_array1", "mim_array1", "mim_array2")
               if not (BUILD / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no netlists for {', '.join(missing)} in {BUILD}, run `make netlists` first")
    c = loop_coefficient(unit_counts(BUILD))

    cycles = 2000
    for level in (-0.6, 0.0, 0.6):
        u1, u2, decision = ideal_loop(np.full(cycles, FULL_SCALE * level), c)
        assert np.abs(u1).max() <= 2.5, level
        assert np.abs(u2).max() <= 4.5, level

    time = np.arange(cycles) / FS
    inputs = [np.full(cycles, FULL_SCALE * level) for level in (-1.0, -0.6, 0.0, 0.6, 1.0)]
    inputs += [FULL_SCALE * np.sin(2 * np.pi * 1e3 * time + phase)
               for phase in np.linspace(0, 2 * np.pi, 16, endpoint=False)]
    u1, u2, decision = ideal_loop(np.array(inputs), c)
    # full scale reaches 3.4 exactly
    assert np.abs(u1).max() <= 3.4 + 1e-9


def test_full_scale_reversals():
    # the 0.35 V window of vout1 holds 11.9 units of u1 at ss_cold with MIM high
    x = FULL_SCALE * np.concatenate([np.ones(10), -np.ones(20), np.ones(20)])
    u1, u2, decision = ideal_loop(x, 0.5)
    largest = np.abs(u1).max()
    print(f"largest |u1| over the reversals: {largest:.2f}")
    assert largest == pytest.approx(10.6)
    assert largest < U1_WINDOW

    clipped, _, _ = ideal_loop(x, 0.5, limit=7.0)
    assert np.abs(clipped).max() == pytest.approx(7.0)
