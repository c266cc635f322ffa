import numpy as np
import pytest

from copsig import in_band, integrate_density, ktc_variance, rss

FS = 512e3


def in_band_rms(capacitance, gain=1.0):
    return np.sqrt(in_band(ktc_variance(capacitance, 85.0, gain=gain), FS, 10, 1000))


def test_sampling_capacitor():
    assert in_band_rms(2e-12) == pytest.approx(4.37e-6, rel=0.01)


def test_reference_capacitor_with_gain():
    assert in_band_rms(2.5e-12, gain=1.25) == pytest.approx(4.89e-6, rel=0.01)


def test_temperature_in_celsius():
    assert ktc_variance(1e-12, 26.85) == pytest.approx(2 * 1.380649e-23 * 300 / 1e-12)
    assert ktc_variance(1e-12, 26.85, phases=1) == pytest.approx(1.380649e-23 * 300 / 1e-12)


def test_white_density():
    frequency = np.logspace(0, 5, 51)
    density = np.full_like(frequency, 4e-16)
    assert integrate_density(frequency, density, 10, 1000) == pytest.approx(4e-16 * 990)


def test_flicker_density():
    frequency = np.logspace(0, 5, 26)
    density = 1e-12 / frequency
    assert integrate_density(frequency, density, 10, 1000) == pytest.approx(1e-12 * np.log(100))


def test_band_between_points():
    frequency = np.array([1.0, 100.0, 1e4])
    density = 1e-14 * frequency
    assert integrate_density(frequency, density, 10, 1000) == pytest.approx(1e-14 * (1000**2 - 10**2) / 2)


@pytest.mark.parametrize(
    "frequency, density, f1, f2",
    [
        ([1.0, 1e4], [1e-16, 1e-16], 0.5, 1000),
        ([1.0, 1e4], [1e-16, 1e-16], 10, 2e4),
        ([1.0, 1e4], [1e-16, 0.0], 10, 1000),
        ([1e4, 1.0], [1e-16, 1e-16], 10, 1000),
    ],
)
def test_bad_density(frequency, density, f1, f2):
    with pytest.raises(ValueError):
        integrate_density(frequency, density, f1, f2)


def test_band_edge_rounded_by_the_sweep():
    frequency = np.array([1e3, 1e6, 9.999999999999892e8])
    density = np.full(3, 1e-16)
    assert integrate_density(frequency, density, 1e3, 1e9) == pytest.approx(1e-16 * (1e9 - 1e3))


def test_band_past_the_record_by_more_than_rounding():
    frequency = np.array([1e3, 1e6, 0.999999e9])
    with pytest.raises(ValueError, match="not within"):
        integrate_density(frequency, np.full(3, 1e-16), 1e3, 1e9)


def test_rss():
    assert rss([3e-6, 4e-6]) == pytest.approx(5e-6)
