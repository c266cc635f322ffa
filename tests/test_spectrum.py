import numpy as np
import pytest

from copsig import sndr

FS = 512e3
LENGTH = 2**16
TIME = np.arange(LENGTH) / FS
BIN = FS / LENGTH


def tone(bin_index, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_index * BIN * TIME)


def test_harmonic_sets_sndr():
    record = tone(25, 1.0) + tone(75, 1e-3)
    assert sndr(record) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.0, 0.01), (0.01, 1.0)])
def test_largest_peak_is_the_signal(first, second):
    record = tone(20, first) + tone(100, second)
    assert sndr(record) == pytest.approx(40.0, abs=0.01)


def test_white_noise():
    rng = np.random.default_rng(1)
    sigma = 1e-3
    record = tone(37, 0.5) + rng.normal(0, sigma, LENGTH)
    noise = sigma**2 * (1000 - 10) / (FS / 2)
    assert sndr(record) == pytest.approx(10 * np.log10(0.125 / noise), abs=0.5)


def test_dc_and_out_of_band_are_ignored():
    record = 0.3 + tone(25, 1.0) + tone(75, 1e-3) + tone(2000, 0.5)
    assert sndr(record) == pytest.approx(60.0, abs=0.01)


def test_record_too_short():
    with pytest.raises(ValueError, match="no bins"):
        sndr(np.ones(64))
