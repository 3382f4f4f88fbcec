import math

import numpy as np

from lirette import loop_figures

CYCLES = 256
LEVEL = 10 ** (-6 / 20)


class AgreementError(Exception):
    pass


# TRANSISTOR RUN
def samples(waveforms, parameters, cycles=CYCLES):
    """First-integrator state and decision at the end of every phi2 from the loop's release.

    Returns (x1_start, x1, bits): x1_start is the state at the last phi2 end before ready rose, x1[k] the state
    at the end of the k-th integrating phi2 after it, in full-scale units, and bits[k] the decision that this
    phi2 integrated.
    """
    if "ready" not in waveforms:
        raise AgreementError("the run has no ready column")
    time = waveforms["time"]
    half = parameters["vdd"] / 2

    rises = loop_figures.crossings(time, waveforms["ready"], half, rising=True)
    rises = rises[rises > parameters["t_enable"]]
    if len(rises) == 0:
        raise AgreementError("ready never rises after enable")
    release = rises[0]

    ends = loop_figures.crossings(time, waveforms["phi2"], half, rising=False) - loop_figures.END_GUARD
    before = ends[ends < release]
    after = ends[ends > release]
    if len(before) == 0:
        raise AgreementError("no phi2 ends before the release")
    if len(after) < cycles:
        raise AgreementError(f"{len(after)} phi2 ends after the release, expected at least {cycles}")
    ends = np.concatenate(([before[-1]], after[:cycles]))

    full_scale = parameters["full_scale"]
    state = (np.interp(ends, time, waveforms["x1p"]) - np.interp(ends, time, waveforms["x1n"])) / full_scale
    bits = np.where(np.interp(ends[1:], time, waveforms["bit"]) > half, 1.0, -1.0)
    return float(state[0]), state[1:], bits


# FIGURE
def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def rms_error_pct(transistor, model):
    """Difference of the model's RMS from the transistors' RMS, in percent of the latter."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise AgreementError(f"trajectories of shapes {transistor.shape} and {model.shape}")
    if len(transistor) < 2:
        raise AgreementError("fewer than two samples")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise AgreementError("NaN or infinite sample")
    reference = rms(transistor)
    if reference == 0.0:
        raise AgreementError("the transistor trajectory is zero")
    error = 100 * abs(rms(model) / reference - 1)
    if not math.isfinite(error):
        raise AgreementError("the error is not finite")
    return error
