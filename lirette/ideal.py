import functools

import numpy as np

A1 = 0.25
S = 10.0
C2 = 0.4
D2 = 0.8

SWING_MARGIN = 1.1
SWING_CYCLES = 65536
SWING_LEVELS = np.linspace(-0.51, 0.51, 103)


def _step(state1, state2, delayed, a1, s, c2, d2):
    decision = np.where(s * state2 + delayed >= 0.0, 1.0, -1.0)
    change = a1 * (delayed - decision)
    return decision, state1 + change, state2 + c2 * state1 + d2 * change


def run(u, a1=A1, s=S, c2=C2, d2=D2):
    """Run the loop from a zero state.

    u holds the input in full-scale units along its last axis, one row per
    independent loop. Returns (v, x1, x2), where x1[..., n] and x2[..., n]
    are the integrator states that the decision v[..., n] sees.
    """
    u = np.asarray(u, dtype=float)
    v = np.empty_like(u)
    x1 = np.empty_like(u)
    x2 = np.empty_like(u)

    state1 = np.zeros(u.shape[:-1])
    state2 = np.zeros(u.shape[:-1])
    delayed = np.zeros(u.shape[:-1])
    for n in range(u.shape[-1]):
        x1[..., n] = state1
        x2[..., n] = state2
        v[..., n], state1, state2 = _step(state1, state2, delayed, a1, s, c2, d2)
        delayed = u[..., n]

    return v, x1, x2


def run_dc(levels, cycles, **coefficients):
    levels = np.asarray(levels, dtype=float)
    return run(np.repeat(levels[..., None], cycles, axis=-1), **coefficients)


@functools.lru_cache(maxsize=None)
def steady_swing(a1=A1, s=S, c2=C2, d2=D2):
    """Return 1.1 times the largest |x1| and |x2| over DC inputs within +/-0.51 FS."""
    levels = SWING_LEVELS
    state1 = np.zeros_like(levels)
    state2 = np.zeros_like(levels)
    delayed = np.zeros_like(levels)
    peak1 = np.zeros_like(levels)
    peak2 = np.zeros_like(levels)

    # peaks only, to avoid storing 103 traces of 65536 cycles
    for _ in range(SWING_CYCLES):
        np.maximum(peak1, np.abs(state1), out=peak1)
        np.maximum(peak2, np.abs(state2), out=peak2)
        _, state1, state2 = _step(state1, state2, delayed, a1, s, c2, d2)
        delayed = levels

    return SWING_MARGIN * float(peak1.max()), SWING_MARGIN * float(peak2.max())
