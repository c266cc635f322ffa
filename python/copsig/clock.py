import numpy as np

PERIOD = 1 / 512e3


class Clock:
    """Cycle timing of a bench whose clock rises at period/2 + k period.

    Cycle 1 is the first cycle that starts after rst falls, reset_edges
    rising edges into the run.
    """

    def __init__(self, reset_edges, period=PERIOD):
        self.reset_edges = reset_edges
        self.period = period

    def start(self, cycle):
        return self.period / 2 + (self.reset_edges + cycle) * self.period

    def starts(self, first, last):
        return np.array([self.start(cycle) for cycle in range(first, last + 1)])

    def window(self, time, value, first, last):
        """Samples of value from the start of cycle first to the end of cycle last.

        The record must reach over the whole window, so that a run cut short
        is refused rather than measured on the cycles it holds.
        """
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if last < first:
            raise ValueError(f"cycle window {first} to {last} is empty")
        if time.ndim != 1 or time.shape != value.shape or time.size < 2:
            raise ValueError(f"{time.size} times for {value.size} values")
        begin, end = self.start(first), self.start(last + 1)
        if time[0] > begin or time[-1] < end:
            raise ValueError(
                f"record {time[0]:.6g} to {time[-1]:.6g} s does not cover cycles "
                f"{first} to {last} ({begin:.6g} to {end:.6g} s)"
            )
        inside = (time >= begin) & (time < end)
        return time[inside], value[inside]
