import numpy as np


def ideal_loop(x, c, limit=None):
    """Ideal second-order loop from a zero reset state.

    x holds the scaled input per cycle along its last axis, so several runs
    can go at once. Returns u1, u2 and the decisions D, each taken after
    every cycle and shaped like x.
    """
    x = np.asarray(x, dtype=float)
    u1 = np.zeros(x.shape)
    u2 = np.zeros(x.shape)
    decision = np.zeros(x.shape)
    state1 = np.zeros(x.shape[:-1])
    state2 = np.zeros(x.shape[:-1])

    for n in range(x.shape[-1]):
        d = np.where(state2 >= 0, 1.0, -1.0)
        state1, state2 = state1 + x[..., n] - d, state2 + c * state1 - d
        if limit is not None:
            state2 = np.clip(state2, -limit, limit)
        u1[..., n], u2[..., n], decision[..., n] = state1, state2, d

    return u1, u2, decision
