import numpy as np

from .bitstream import NOMINAL_GAIN
from .edges import sample


def selections(time, selp, seln, at, vdd):
    """Reference selection (+1 for vrefp, -1 for vrefn) at the given times.

    Exactly one of the two select lines must be high at each time.
    """
    high_p = sample(time, selp, at) > vdd / 2
    high_n = sample(time, seln, at) > vdd / 2
    bad = np.nonzero(high_p == high_n)[0]
    if bad.size:
        raise ValueError(
            f"select lines both {'high' if high_p[bad[0]] else 'low'} at {at[bad[0]]:.4g} s"
        )
    return np.where(high_p, 1, -1)


def charge_error(vout1, selection, spread=0.1):
    """Charge error per cycle and output step of the first integrator.

    vout1 holds the output at the end of each phi2 and selection the
    reference selection D of the same cycles. An integrator with a charge
    error e per cycle, in units of Cr1 Vr, steps by k (e - D), so vout1 is
    fitted to a + k e n - k sum(D). Returns e and k in volts per unit.
    """
    vout1 = np.asarray(vout1, dtype=float)
    selection = np.asarray(selection)
    if vout1.ndim != 1 or vout1.shape != selection.shape:
        raise ValueError(f"{vout1.size} outputs for {selection.size} selections")
    if vout1.size < 4:
        raise ValueError(f"{vout1.size} cycles, at least 4 needed")
    if not np.all(np.isfinite(vout1)):
        raise ValueError("output is not finite")
    if not np.all(np.isin(selection, (-1, 1))):
        raise ValueError("selections must be +1 or -1")

    cycle = np.arange(vout1.size, dtype=float)
    design = np.column_stack([np.ones_like(cycle), cycle, -np.cumsum(selection)])
    if np.linalg.matrix_rank(design) < 3:
        raise ValueError("selections do not separate the step from the drift")
    fit, *_ = np.linalg.lstsq(design, vout1, rcond=None)
    _, drift, step = fit

    # a swapped select polarity or an integrator stepping the wrong way shows as k <= 0
    if step <= 0:
        raise ValueError(f"output steps by {step * 1e3:.3g} mV per unit, expected a rise")
    residual = vout1 - design @ fit
    if np.sqrt(np.mean(residual**2)) > spread * step:
        raise ValueError("output does not follow the integrator's steps")
    return drift / step, step


def offset_pct(error, gain=NOMINAL_GAIN):
    """Input-referred offset in percent of full scale for a charge error per cycle."""
    return 100 * gain * error


def shared_step_errors(outputs, selections, spread=0.1):
    """Charge errors per cycle of several runs of one integrator that share its step.

    Each run c is fitted to a_c + k e_c n - k sum(D), as in charge_error, with
    one k for all runs, so that runs whose selections follow their input
    still separate the drift from the step. Returns the errors e_c, in units
    of Cr1 Vr, and k in volts per unit.
    """
    if len(outputs) != len(selections) or not outputs:
        raise ValueError(f"{len(outputs)} runs of outputs for {len(selections)} of selections")
    runs = len(outputs)
    rows, values = [], []
    for index, (vout1, selection) in enumerate(zip(outputs, selections)):
        vout1 = np.asarray(vout1, dtype=float)
        selection = np.asarray(selection)
        if vout1.ndim != 1 or vout1.shape != selection.shape or vout1.size < 4:
            raise ValueError(f"run {index}: {vout1.size} outputs for {selection.size} selections, at least 4 needed")
        if not np.all(np.isfinite(vout1)):
            raise ValueError(f"run {index}: output is not finite")
        if not np.all(np.isin(selection, (-1, 1))):
            raise ValueError(f"run {index}: selections must be +1 or -1")
        cycle = np.arange(vout1.size, dtype=float)
        block = np.zeros((vout1.size, 2 * runs + 1))
        block[:, index] = 1
        block[:, runs + index] = cycle
        block[:, -1] = -np.cumsum(selection)
        rows.append(block)
        values.append(vout1)
    design = np.vstack(rows)
    measured = np.concatenate(values)
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("selections do not separate the step from the drift")
    fit, *_ = np.linalg.lstsq(design, measured, rcond=None)
    step = fit[-1]
    if step <= 0:
        raise ValueError(f"output steps by {step * 1e3:.3g} mV per unit, expected a rise")
    residual = measured - design @ fit
    if np.sqrt(np.mean(residual**2)) > spread * step:
        raise ValueError("output does not follow the integrator's steps")
    return fit[runs:2 * runs] / step, step


def gain_error(inputs, errors, gain):
    """Charge gain of the first integrator against its capacitor ratio.

    errors holds the charge error per cycle at each input x, in units of
    Cr1 Vr, after gain x has been taken off. Returns the slope of the charge
    per cycle against x and its error in percent, 100 (slope / gain - 1).
    """
    inputs = np.asarray(inputs, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if inputs.ndim != 1 or inputs.shape != errors.shape:
        raise ValueError(f"{inputs.size} inputs for {errors.size} errors")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(errors))):
        raise ValueError("inputs and errors must be finite")
    if np.unique(inputs).size < 2:
        raise ValueError("at least two distinct inputs are needed for a slope")
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"capacitor ratio {gain} is not a positive number")
    slope = np.polyfit(inputs, errors + gain * inputs, 1)[0]
    return slope, 100 * (slope / gain - 1)
