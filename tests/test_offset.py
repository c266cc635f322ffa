import numpy as np
import pytest

from copsig import charge_error, gain_error, offset_pct, selections, shared_step_errors

STEP = 0.013
ALTERNATING = np.tile([1, -1], 8)


def integrator(error, selection, step=STEP, start=1.125):
    """End-of-phi2 outputs of an ideal integrator at x = 0 with a charge error per cycle."""
    return start + step * np.cumsum(error - np.asarray(selection, dtype=float))


def test_known_error_and_step():
    error, step = charge_error(integrator(0.004, ALTERNATING), ALTERNATING)
    assert error == pytest.approx(0.004, rel=1e-9)
    assert step == pytest.approx(STEP, rel=1e-9)
    assert offset_pct(error) == pytest.approx(0.5)


def test_negative_error_keeps_its_sign():
    error, _ = charge_error(integrator(-0.0048, ALTERNATING), ALTERNATING)
    assert error == pytest.approx(-0.0048, rel=1e-9)
    assert offset_pct(error) == pytest.approx(-0.6)


def test_selection_starting_low():
    error, step = charge_error(integrator(0.002, -ALTERNATING), -ALTERNATING)
    assert error == pytest.approx(0.002, rel=1e-9)
    assert step == pytest.approx(STEP, rel=1e-9)


def test_swapped_selection_fails():
    with pytest.raises(ValueError, match="expected a rise"):
        charge_error(integrator(0.004, ALTERNATING), -ALTERNATING)


def test_output_that_does_not_integrate_fails():
    rng = np.random.default_rng(1)
    garbled = 1.125 + 0.02 * rng.standard_normal(ALTERNATING.size)
    with pytest.raises(ValueError):
        charge_error(garbled, ALTERNATING)


def test_clipped_output_fails():
    clipped = np.minimum(integrator(0.05, ALTERNATING), 1.128)
    with pytest.raises(ValueError, match="does not follow"):
        charge_error(clipped, ALTERNATING)


def test_bad_inputs_fail():
    vout1 = integrator(0.0, ALTERNATING)
    with pytest.raises(ValueError, match="selections"):
        charge_error(vout1[:-1], ALTERNATING)
    with pytest.raises(ValueError, match="\\+1 or -1"):
        charge_error(vout1, np.where(ALTERNATING > 0, 1, 0))
    with pytest.raises(ValueError, match="not finite"):
        charge_error(np.where(np.arange(16) == 5, np.nan, vout1), ALTERNATING)
    with pytest.raises(ValueError, match="separate"):
        charge_error(vout1, np.ones(16, dtype=int))


def test_selections_from_select_lines():
    time = np.arange(4) * 1e-6
    selp = np.array([1.8, 0.0, 1.8, 0.0])
    seln = 1.8 - selp
    np.testing.assert_array_equal(selections(time, selp, seln, time, 1.8), [1, -1, 1, -1])


def test_selections_both_lines_low_fails():
    time = np.arange(4) * 1e-6
    selp = np.array([1.8, 0.0, 0.0, 0.0])
    seln = np.array([0.0, 1.8, 0.0, 1.8])
    with pytest.raises(ValueError, match="both low"):
        selections(time, selp, seln, time, 1.8)


def loop_runs(errors, step, x_values, cycles=16):
    outputs, chosen = [], []
    for error, x in zip(errors, x_values):
        u, state, selection = 0.0, 0.0, []
        for _ in range(cycles):
            d = 1 if state >= 0 else -1
            u += 0.8 * x + error - d
            state += u - d
            selection.append(d)
        selection = np.array(selection)
        cycle = np.arange(cycles)
        outputs.append(1.1 + step * ((0.8 * x + error) * cycle - np.cumsum(selection)))
        chosen.append(selection)
    return outputs, chosen


def test_shared_step_separates_loop_patterns():
    errors = [-0.002, 0.001, -0.004]
    outputs, chosen = loop_runs(errors, 0.0138, [-0.6, 0.0, 0.6])
    found, step = shared_step_errors(outputs, chosen)
    np.testing.assert_allclose(found - 0.8 * np.array([-0.6, 0.0, 0.6]), errors, atol=1e-9)
    assert step == pytest.approx(0.0138)


def test_shared_step_refuses_a_falling_output():
    outputs, chosen = loop_runs([0.0, 0.0], 0.0138, [-0.6, 0.6])
    with pytest.raises(ValueError, match="expected a rise"):
        shared_step_errors([2.2 - output for output in outputs], chosen)


def test_shared_step_refuses_garbled_runs():
    outputs, chosen = loop_runs([0.0, 0.0], 0.0138, [-0.6, 0.6])
    with pytest.raises(ValueError, match="not finite"):
        shared_step_errors([outputs[0], np.full(16, np.nan)], chosen)
    with pytest.raises(ValueError, match="runs of outputs"):
        shared_step_errors(outputs, chosen[:1])


INPUTS = np.array([-0.6, 0.0, 0.6])


def test_gain_error_known_answer():
    # charge 0.8008 x + 0.002 a cycle: 0.1% above the 0.8 of the unit counts
    slope, error = gain_error(INPUTS, 0.002 + 0.0008 * INPUTS, 0.8)
    assert slope == pytest.approx(0.8008, rel=1e-12)
    assert error == pytest.approx(0.1, rel=1e-9)
    assert gain_error(INPUTS[::-1], (0.002 + 0.0008 * INPUTS)[::-1], 0.8)[1] == pytest.approx(0.1, rel=1e-9)


def test_offset_alone_is_no_gain_error():
    assert gain_error(INPUTS, np.full(3, -0.004), 0.8) == pytest.approx((0.8, 0.0), abs=1e-12)


def test_gain_error_of_a_factor_of_two():
    # Cs twice the unit ratio: the charge is 1.6 x, so 0.8 x remains after 0.8 x is taken off
    assert gain_error(INPUTS, 0.8 * INPUTS, 0.8) == pytest.approx((1.6, 100.0))
    assert gain_error(INPUTS, -0.4 * INPUTS, 0.8) == pytest.approx((0.4, -50.0))


def test_gain_error_of_a_swapped_sign():
    # Cs integrating the input the wrong way: the charge is -0.8 x
    assert gain_error(INPUTS, -1.6 * INPUTS, 0.8) == pytest.approx((-0.8, -200.0))


@pytest.mark.parametrize("inputs, errors, gain, message", [
    (INPUTS, [0.0, np.nan, 0.0], 0.8, "finite"),
    ([-0.6, np.inf, 0.6], np.zeros(3), 0.8, "finite"),
    (INPUTS, np.zeros(2), 0.8, "3 inputs for 2 errors"),
    ([0.6, 0.6, 0.6], np.zeros(3), 0.8, "two distinct inputs"),
    ([0.6], [0.0], 0.8, "two distinct inputs"),
    (INPUTS, np.zeros(3), 0.0, "not a positive number"),
    (INPUTS, np.zeros(3), -0.8, "not a positive number"),
    (INPUTS, np.zeros(3), np.nan, "not a positive number"),
])
def test_gain_error_refuses_garbled_input(inputs, errors, gain, message):
    with pytest.raises(ValueError, match=message):
        gain_error(inputs, errors, gain)
