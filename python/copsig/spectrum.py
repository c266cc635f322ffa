import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS = 3
DC_BINS = 4


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** i * a * np.cos(i * phase) for i, a in enumerate(BLACKMAN_HARRIS))


def sndr(record, fs=512e3, f1=10.0, f2=1000.0):
    """SNDR in dB of a record over the band f1 to f2.

    The signal is the largest in-band peak and its three bins either side.
    The window main lobe spreads DC over bins 0 to 3, which are left out.
    """
    record = np.asarray(record, dtype=float)
    length = record.size
    power = np.abs(np.fft.rfft(record * blackman_harris(length))) ** 2
    frequency = np.arange(power.size) * fs / length

    band = (frequency >= f1) & (frequency <= f2)
    band[:DC_BINS] = False
    if not band.any():
        raise ValueError(f"record of {length} samples has no bins in the band")

    peak = np.flatnonzero(band)[np.argmax(power[band])]
    signal = np.zeros_like(band)
    signal[max(peak - SIGNAL_BINS, 0) : peak + SIGNAL_BINS + 1] = True
    signal &= band
    noise = band & ~signal
    return float(10 * np.log10(power[signal].sum() / power[noise].sum()))
