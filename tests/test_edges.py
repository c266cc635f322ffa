import numpy as np
import pytest

from copsig import crossings, phase_ends, sample

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE = np.array([0.0, 1.0, 2.0, 1.0, 0.0])


def test_rising_and_falling_are_distinct():
    np.testing.assert_allclose(crossings(TIME, TRIANGLE, 0.5, rising=True), [0.5])
    np.testing.assert_allclose(crossings(TIME, TRIANGLE, 0.5, rising=False), [3.5])


def test_interpolation_within_a_step():
    time = np.array([0.0, 10e-9])
    value = np.array([0.0, 1.8])
    np.testing.assert_allclose(crossings(time, value, 0.45), [2.5e-9])


def test_several_edges():
    time = np.arange(9) * 1e-9
    clock = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0])
    np.testing.assert_allclose(crossings(time, clock, 0.9, rising=True), [1.5e-9, 5.5e-9])
    np.testing.assert_allclose(crossings(time, clock, 0.9, rising=False), [3.5e-9, 7.5e-9])


def test_no_crossing():
    assert crossings(TIME, TRIANGLE, 5.0).size == 0


def test_sample():
    np.testing.assert_allclose(sample(TIME, TRIANGLE, [0.25, 2.0, 3.5]), [0.25, 2.0, 0.5])


def test_sample_outside_record():
    with pytest.raises(ValueError, match="outside"):
        sample(TIME, TRIANGLE, [4.5])
    with pytest.raises(ValueError, match="outside"):
        sample(TIME, TRIANGLE, [-1.0])


@pytest.mark.parametrize("where", ["value", "time", "at"])
def test_sample_refuses_nan(where):
    time, value, at = TIME.copy(), TRIANGLE.copy(), np.array([0.5, 2.5])
    {"value": value, "time": time, "at": at}[where][1] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sample(time, value, at)


def test_phase_ends_before_each_fall():
    time = np.arange(0, 10.01, 0.01)
    phase = np.where((time % 2) < 1, 1.8, 0.0)
    ends = phase_ends(time, phase, 0.9, [1.0, 3.0, 5.0], 0.1, 0.5)
    np.testing.assert_allclose(ends, [0.9, 2.9, 4.9], atol=0.01)


def test_phase_ends_needs_one_edge():
    time = np.arange(0, 10.01, 0.01)
    phase = np.where((time % 2) < 1, 1.8, 0.0)
    with pytest.raises(ValueError, match="0 falling edges"):
        phase_ends(time, phase, 0.9, [2.0], 0.1, 0.5)
    with pytest.raises(ValueError, match="2 falling edges"):
        phase_ends(time, phase, 0.9, [2.0], 0.1, 1.5)
