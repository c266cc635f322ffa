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
        """Samples of value from the start of cycle first to the end of cycle last."""
        inside = (time >= self.start(first)) & (time < self.start(last + 1))
        if not inside.any():
            raise ValueError(f"no samples in cycles {first} to {last}")
        return time[inside], value[inside]
