from pathlib import Path

import numpy as np
import pytest

from copsig import Clock, read_wrdata

CASES = Path(__file__).parent / "cases"

# cycle c runs from c + 0.5 to c + 1.5 s
CLOCK = Clock(reset_edges=0, period=1.0)


def test_cycle_starts():
    clock = Clock(reset_edges=4)
    assert clock.start(1) == pytest.approx(5.5 / 512e3)
    np.testing.assert_allclose(clock.starts(1, 3), np.array([5.5, 6.5, 7.5]) / 512e3)


def test_window_holds_its_cycles_only():
    wave = read_wrdata(CASES / "wave_short.txt")
    time, value = CLOCK.window(wave["time"], wave["v(a)"], 1, 1)
    np.testing.assert_allclose(time, [1.5, 2.0])
    np.testing.assert_allclose(value, [3.0, 4.0])
    time, _ = CLOCK.window(wave["time"], wave["v(a)"], 0, 1)
    np.testing.assert_allclose(time, [0.5, 1.0, 1.5, 2.0])


def test_record_that_stops_short_is_refused():
    # the record ends at 3.0 s, halfway through cycle 2
    wave = read_wrdata(CASES / "wave_short.txt")
    with pytest.raises(ValueError, match="does not cover cycles 1 to 2"):
        CLOCK.window(wave["time"], wave["v(a)"], 1, 2)


def test_record_that_starts_late_is_refused():
    wave = read_wrdata(CASES / "wave_short.txt")
    with pytest.raises(ValueError, match="does not cover cycles -1 to 0"):
        CLOCK.window(wave["time"], wave["v(a)"], -1, 0)


def test_empty_or_mismatched_window():
    time = np.arange(10.0)
    with pytest.raises(ValueError, match="empty"):
        CLOCK.window(time, time, 3, 2)
    with pytest.raises(ValueError, match="10 times for 9 values"):
        CLOCK.window(time, time[:-1], 1, 2)
