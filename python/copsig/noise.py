import numpy as np

BOLTZMANN = 1.380649e-23


def kelvin(celsius):
    return celsius + 273.15


def ktc_variance(capacitance, celsius, gain=1.0, phases=2):
    """Input-referred kT/C variance per cycle in V^2.

    phases=2 counts a capacitor that is sampled in both clock phases.
    """
    return phases * BOLTZMANN * kelvin(celsius) / capacitance * gain**2


def in_band(variance, fs, f1, f2):
    """Part of a white sampled noise that falls between f1 and f2."""
    return variance * (f2 - f1) / (fs / 2)


ROUNDING = 1e-9


def integrate_density(frequency, density, f1, f2):
    """Integrate a noise density (V^2/Hz) from f1 to f2 in V^2.

    Each segment is taken as a straight line in log-log, which is exact for
    power laws such as 1/f and white noise. Densities must be positive.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    # a decade sweep's end points come out of ngspice a few parts in 1e14 off their decades
    low, high = frequency[0] * (1 - ROUNDING), frequency[-1] * (1 + ROUNDING)
    if f1 < low or f2 > high or f1 >= f2:
        raise ValueError(
            f"band {f1:g} to {f2:g} Hz is not within {frequency[0]:g} to {frequency[-1]:g} Hz"
        )
    f1, f2 = max(f1, frequency[0]), min(f2, frequency[-1])

    log_f, log_s = np.log(frequency), np.log(density)
    inside = (frequency > f1) & (frequency < f2)
    edges_f = np.concatenate(([f1], frequency[inside], [f2]))
    edges_s = np.exp(np.interp(np.log(edges_f), log_f, log_s))

    fa, fb = edges_f[:-1], edges_f[1:]
    sa, sb = edges_s[:-1], edges_s[1:]
    slope = np.log(sb / sa) / np.log(fb / fa)
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    power_law = sa * fa / safe * ((fb / fa) ** safe - 1)
    reciprocal = sa * fa * np.log(fb / fa)
    return float(np.sum(np.where(flat, reciprocal, power_law)))


def rss(values):
    """Root-sum-square of rms values."""
    return float(np.sqrt(np.sum(np.square(values))))
