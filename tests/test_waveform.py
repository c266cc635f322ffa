from pathlib import Path

import numpy as np
import pytest

from copsig import read_wrdata

CASES = Path(__file__).parent / "cases"
HEADER = " time v(a) v(b)\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_vectors_by_name():
    wave = read_wrdata(CASES / "wave.txt", required=["v(a)", "v(b)"])
    assert list(wave) == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(wave["time"], [0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_allclose(wave["v(a)"], [0, 0.4, 1.2, 1.8])
    np.testing.assert_allclose(wave["v(b)"], [1.8, 1.8, 1.0, 0.0])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector():
    with pytest.raises(ValueError, match="v\\(c\\)"):
        read_wrdata(CASES / "wave.txt", required=["v(a)", "v(c)"])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (HEADER, "no data"),
        (HEADER + "0 1 2\n1e-9 1\n", "row 3"),
        (HEADER + "0 1 2\n1e-9 1 nan?\n", "not numeric"),
        (HEADER + "0 1 2\n2e-9 1 2\n1e-9 1 2\n", "not increasing"),
        (HEADER + "0 1 2\n0 1 2\n", "not increasing"),
        (" v(a) time\n0 1\n", "time"),
    ],
)
def test_garbled_file(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


@pytest.mark.parametrize("case, message", [
    ("wave_nan.txt", "row 4 holds nan for v\\(a\\)"),
    ("wave_inf_time.txt", "row 5 holds inf for time"),
])
def test_values_and_times_must_be_finite(case, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / case)
