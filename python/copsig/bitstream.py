import numpy as np

from .edges import sample

DISCARD = 8
WINDOW = 192
NOMINAL_GAIN = 1.25


def strobe_bits(time, value, strobes, vdd):
    """Bits (+1 or -1) of a waveform at the strobe times, split at vdd/2.

    A nan in the record or the strobe times raises in sample.
    """
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"supply {vdd} V")
    return np.where(sample(time, value, strobes) > vdd / 2, 1, -1)


def triangle_weights(length=WINDOW):
    k = np.arange(length)
    weights = np.minimum(k + 1, length - k).astype(float)
    return weights / weights.sum()


def weighted_mean(bits, discard=DISCARD, window=WINDOW):
    """Triangular-weighted mean of a bitstream, cycles 9 to 200 by default."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise ValueError(f"bitstream has {bits.ndim} dimensions, expected 1")
    if not np.all(np.isin(bits, (-1, 1))):
        raise ValueError("bits must be exactly +1 or -1")
    if bits.size < discard + window:
        raise ValueError(
            f"bitstream has {bits.size} cycles, needs at least {discard + window}"
        )
    return float(np.dot(triangle_weights(window), bits[discard : discard + window]))


def mean_error_pct(mean, xin, gain=NOMINAL_GAIN):
    """Error of the scaled bitstream mean in percent of full scale."""
    return 100 * abs(gain * mean - xin)


def wrong_decisions(bits, time, vout2, vmid, strobes, lead=1e-9, dead_band=5e-3):
    """Count cycles whose bit disagrees with the sign of vout2 - vmid.

    vout2 is sampled lead seconds before each strobe. Cycles closer to vmid
    than dead_band are left out, because the comparator may resolve them
    either way.
    """
    bits = np.asarray(bits)
    strobes = np.asarray(strobes, dtype=float)
    if bits.shape != strobes.shape:
        raise ValueError(f"{bits.size} bits for {strobes.size} strobes")
    difference = sample(time, vout2, strobes - lead) - vmid
    decided = np.abs(difference) >= dead_band
    expected = np.where(difference >= 0, 1, -1)
    return int(np.count_nonzero(decided & (bits != expected)))
