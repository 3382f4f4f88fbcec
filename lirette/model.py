import math

import numpy as np

from lirette import ideal, spectrum

FULL_SCALE = 0.8  # V differential peak, loop unit 1.0
BOLTZMANN = 1.380649e-23
OSR = 128
TONE_FRACTION = 0.2  # of the band
SEEDS = range(1, 65)  # noise records a model point sums

# SAMPLING CAPACITORS
# Typical values per side, scaled by cap_scale. The ratios set a1, c2 and d2 and do not move
# with cap_scale, because every capacitor of a block sits in the same MIM array.
INPUT_C = 1e-12  # integrator1 input pairs
DAC_C = 1e-12  # integrator1 DAC pair
C2_C = 0.1e-12  # integrator2 c2 branch
D2_C = 0.2e-12  # integrator2 d2 branch
FEEDFORWARD_C = 50e-15  # adder feedforward pairs

# summing-node capacitance over integrating capacitance, for the finite-gain leak of the second integrator
SECOND_BRANCHES = ideal.C2 + ideal.D2

DEFAULTS = {
    "temp_c": 27.0,
    "cap_scale": 1.0,
    "window_s": 17e-9,
    "ota1_gain_db": math.inf,
    "ota1_tau_s": 0.0,
    "ota1_slew_v_per_s": math.inf,
    "ota1_white_v2_hz": 0.0,
    "ota1_flicker_v2": 0.0,
    "ota1_offset_v": 0.0,
    "chopper_unchopped_fraction": 0.0,
    "ota2_gain_db": math.inf,
    "ota2_tau_s": 0.0,
    "ota2_slew_v_per_s": math.inf,
    "ota2_white_v2_hz": 0.0,
    "comparator_offset_v": 0.0,
    "comparator_hysteresis_v": 0.0,
    "comparator_noise_v_rms": 0.0,
}
PARAMETER_NAMES = tuple(DEFAULTS)

# ideal values that are not finite
INFINITE_ALLOWED = ("ota1_gain_db", "ota2_gain_db", "ota1_slew_v_per_s", "ota2_slew_v_per_s")
POSITIVE = ("cap_scale", "window_s", "ota1_slew_v_per_s", "ota2_slew_v_per_s")
# The comparator's hysteresis keeps its sign: a negative value moves the threshold towards the last decision, a
# memory that the comparator bench can show once vcmi comes from the bias block (-60 uV, one step of the fine
# staircase, at tt, 6.4 MHz and mismatch sample 3).
NOT_NEGATIVE = (
    "ota1_tau_s", "ota2_tau_s", "ota1_white_v2_hz", "ota1_flicker_v2", "ota2_white_v2_hz",
    "chopper_unchopped_fraction", "comparator_noise_v_rms",
)


class ModelError(ValueError):
    pass


# PARAMETERS
def check(parameters):
    """Return a checked copy of parameters as floats."""
    if not isinstance(parameters, dict):
        raise ModelError(f"parameters must be a dict, got {type(parameters).__name__}")
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in DEFAULTS]
    if missing:
        raise ModelError(f"missing parameter {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameter {', '.join(map(str, unknown))}")

    checked = {}
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ModelError(f"{name} must be a number, got {value!r}")
        value = float(value)
        if math.isnan(value) or (math.isinf(value) and not (name in INFINITE_ALLOWED and value > 0)):
            raise ModelError(f"{name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{name} must be positive, got {value}")
        if name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"{name} must not be negative, got {value}")
        checked[name] = value

    if checked["chopper_unchopped_fraction"] > 1:
        raise ModelError("chopper_unchopped_fraction must lie between 0 and 1")
    if checked["temp_c"] <= -273.15:
        raise ModelError(f"temp_c below absolute zero: {checked['temp_c']}")
    return checked


def _clock(fclk_hz):
    if isinstance(fclk_hz, bool) or not isinstance(fclk_hz, (int, float, np.integer, np.floating)):
        raise ModelError(f"fclk_hz must be a number, got {fclk_hz!r}")
    if not math.isfinite(fclk_hz) or fclk_hz <= 0:
        raise ModelError(f"fclk_hz must be positive and finite, got {fclk_hz}")
    return float(fclk_hz)


# FINITE GAIN
def leak(gain_db, branches):
    """Return (pole, gain factor) of an SC integrator with OTA gain A.

    Charge conservation at a summing node at -vout/A gives
    x[n+1] = pole*x[n] + factor*(c*in[n]) with branches = sum(C_branch)/C_int
    (P. Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta
    modulators", IEEE TCAS-I, 2003, section on operational amplifier non-idealities).
    """
    inverse = 10 ** (-gain_db / 20)
    denominator = 1 + inverse + branches * inverse
    return (1 + inverse) / denominator, 1 / denominator


# SETTLING
def settle(step, tau, slew, window):
    """Part of an output step that is reached at the end of the window.

    step and slew share one unit. Slewing lasts until the slope of the remaining
    exponential falls below the slew rate, and the rest decays with tau
    (Malcovati et al., section on operational amplifier non-idealities).
    """
    size = abs(step)
    if size == 0.0:
        return 0.0
    if tau == 0.0:
        return math.copysign(min(size, slew * window), step)
    if size <= slew * tau:
        return step * (1 - math.exp(-window / tau))
    slewing = size / slew - tau
    if window <= slewing:
        return math.copysign(slew * window, step)
    return step - math.copysign(slew * tau * math.exp(-(window - slewing) / tau), step)


def _settler(tau, slew, window):
    """Return settling as a function of a step in loop units, or None when it is complete."""
    if tau == 0.0 and math.isinf(slew):
        return None
    slew = slew / FULL_SCALE
    return lambda step: settle(step, tau, slew, window)


# NOISE
def flicker(points, fclk_hz, coefficient, generator):
    """Gaussian noise with a one-sided density coefficient/f, built bin by bin.

    Each rfft bin k gets E|X_k|^2 = S(f_k)*fclk*points/2, which gives the density S
    after the inverse transform. DC is left empty, so the lowest frequency is fclk/points.
    """
    frequency = np.fft.rfftfreq(points, 1 / fclk_hz)
    density = np.zeros_like(frequency)
    density[1:] = coefficient / frequency[1:]
    scale = np.sqrt(density * fclk_hz * points / 2)
    bins = (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size)) / math.sqrt(2)
    bins *= scale
    if points % 2 == 0:
        bins[-1] = bins[-1].real * math.sqrt(2)
    return np.fft.irfft(bins, n=points)


def variances(parameters, fclk_hz, kt_c=True):
    """Per-sample variances in loop units squared, every source referred to its own input.

    Each capacitor pair gives 4kT/C, which is kT/C for both sides in both phases
    (Malcovati et al., section on switch thermal noise). An OTA's white density S is
    sampled at the end of phi2 through its closed loop, a single pole of time constant
    tau, whose noise bandwidth 1/(4 tau) sets the per-sample variance S/(4 tau).
    Without kt_c the capacitors are taken as noiseless, for the noise budget.
    """
    kt = BOLTZMANN * (parameters["temp_c"] + 273.15) if kt_c else 0.0
    scale = parameters["cap_scale"]
    input_c = INPUT_C * scale
    dac_c = DAC_C * scale
    volts = FULL_SCALE ** 2
    return {
        # the DAC charge is referred to the input through C_dac/C_in
        "first": (4 * kt / input_c + 4 * kt * dac_c / input_c ** 2 + sampled(parameters, "ota1")) / volts,
        "feedforward": 4 * kt / (FEEDFORWARD_C * scale) / volts,
        "c2": (4 * kt / (C2_C * scale) + sampled(parameters, "ota2")) / volts,
        "d2": 4 * kt / (D2_C * scale) / volts,
        "comparator": (parameters["comparator_noise_v_rms"] / FULL_SCALE) ** 2,
    }


def sampled(parameters, ota):
    density = parameters[f"{ota}_white_v2_hz"]
    tau = parameters[f"{ota}_tau_s"]
    if density == 0.0:
        return 0.0
    if tau == 0.0:
        raise ModelError(f"{ota}_white_v2_hz needs a settling time constant, {ota}_tau_s is zero")
    return density / (4 * tau)


def _noise(parameters, fclk_hz, cycles, seed, enabled, kt_c=True):
    zero = np.zeros(cycles)
    if not enabled:
        return {name: zero for name in ("first", "feedforward", "c2", "d2", "comparator")}

    generator = np.random.default_rng(seed)
    sources = {}
    for name, variance in variances(parameters, fclk_hz, kt_c).items():
        sources[name] = math.sqrt(variance) * generator.standard_normal(cycles)

    # The chopper leaves this fraction of ota1's flicker at baseband, and the rest at fclk/2
    # is removed by the decimator. The fraction is taken on the noise voltage.
    fraction = parameters["chopper_unchopped_fraction"]
    coefficient = parameters["ota1_flicker_v2"] * fraction ** 2 / FULL_SCALE ** 2
    if coefficient > 0:
        sources["first"] = sources["first"] + flicker(cycles, fclk_hz, coefficient, generator)
    return sources


# FIRST INTEGRATOR
def _first_integrator(parameters, a1):
    """Return (gain, leak, settling, offset) of the first integrator with input coefficient a1.

    The DAC capacitor equals the input capacitor, so the summing node's branches come to 2 a1
    of the integrating capacitor, and a1 moves the finite-gain leak as well.
    """
    pole, factor = leak(parameters["ota1_gain_db"], 2 * a1)
    settler = _settler(parameters["ota1_tau_s"], parameters["ota1_slew_v_per_s"], parameters["window_s"])
    # ota1_offset_v is what the chopper leaves of the first integrator's offset, referred to the input
    return a1 * factor, pole - 1, settler, parameters["ota1_offset_v"] / FULL_SCALE


# LOOP
def _loop(parameters, ud, sources):
    first, feedforward, comparator = sources["first"], sources["feedforward"], sources["comparator"]
    c2_noise, d2_noise = sources["c2"], sources["d2"]
    a1, s, c2, d2 = ideal.A1, ideal.S, ideal.C2, ideal.D2
    window = parameters["window_s"]

    gain1, leak1, settle1, offset1 = _first_integrator(parameters, a1)
    pole2, factor2 = leak(parameters["ota2_gain_db"], SECOND_BRANCHES)
    gain2_c, gain2_d, leak2 = c2 * factor2, d2 * factor2, pole2 - 1
    settle2 = _settler(parameters["ota2_tau_s"], parameters["ota2_slew_v_per_s"], window)

    # offsets in loop units
    comparator_offset = parameters["comparator_offset_v"] / FULL_SCALE
    # the hysteresis is the full width, so the threshold moves by half of it against the last decision
    hysteresis = s * parameters["comparator_hysteresis_v"] / FULL_SCALE / 2

    cycles = len(ud)
    v = [0.0] * cycles
    x1 = [0.0] * cycles
    x2 = [0.0] * cycles
    state1 = 0.0
    state2 = 0.0
    delayed = 0.0
    decision = 1.0
    for n in range(cycles):
        x1[n] = state1
        x2[n] = state2

        # comparator, referred to the adder's x2 input
        threshold = -hysteresis if decision > 0 else hysteresis
        level = s * (state2 + (comparator_offset + comparator[n])) + (delayed + feedforward[n])
        decision = 1.0 if level >= threshold else -1.0
        v[n] = decision

        # first integrator
        moved = gain1 * ((delayed + (offset1 + first[n])) - decision) + leak1 * state1
        if settle1 is not None:
            moved = settle1(moved)

        # second integrator, in series with the first in phi2
        target = state2 + gain2_c * (state1 + c2_noise[n]) + gain2_d * (moved + d2_noise[n]) + leak2 * state2
        if settle2 is not None:
            target = state2 + settle2(target - state2)

        state1 = state1 + moved
        state2 = target
        delayed = ud[n]

    return np.array(v), np.array(x1), np.array(x2)


def simulate(parameters, fclk_hz, amplitude_fs, cycles, seed, tone_hz=None, dc=None, noise=True, kt_c=True):
    """Run the loop from a zero state on a tone plus a DC level, in full-scale units.

    Without tone_hz the tone is the coherent one nearest a fifth of the band.
    Returns a dict of v, x1, x2 (the states each decision sees), u and tone_hz.
    """
    parameters = check(parameters)
    fclk_hz = _clock(fclk_hz)
    cycles = int(cycles)
    if cycles < 2:
        raise ModelError(f"cycles must be at least 2, got {cycles}")
    amplitude_fs = float(amplitude_fs)
    dc = 0.0 if dc is None else float(dc)
    if not (math.isfinite(amplitude_fs) and math.isfinite(dc)):
        raise ModelError("amplitude_fs and dc must be finite")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ModelError(f"seed must be a non-negative integer, got {seed!r}")
    if tone_hz is None:
        tone_hz = spectrum.coherent_tone(cycles, fclk_hz, TONE_FRACTION * fclk_hz / (2 * OSR))
    tone_hz = float(tone_hz)
    if not (math.isfinite(tone_hz) and 0 <= tone_hz < fclk_hz / 2):
        raise ModelError(f"tone_hz must lie between 0 and fclk/2, got {tone_hz}")

    time = np.arange(cycles) / fclk_hz
    u = dc + amplitude_fs * np.sin(2 * np.pi * tone_hz * time)
    sources = _noise(parameters, fclk_hz, cycles, seed, noise, kt_c)
    lists = {name: values.tolist() for name, values in sources.items()}
    v, x1, x2 = _loop(parameters, u.tolist(), lists)
    return {"v": v, "x1": x1, "x2": x2, "u": u, "tone_hz": tone_hz}


def sndr_point(parameters, fclk_hz, amplitude_fs=10 ** (-6 / 20), cycles=65536, seeds=SEEDS, kt_c=True):
    """SNDR in dB at the default tone over a band of fclk/256, from the powers summed over seeds.

    One seed's figure spreads by about 0.45 dB rms, so the noise power is summed over many records of
    independent noise and the figure is read once from the sums.
    """
    seeds = list(seeds)
    if not seeds:
        raise ModelError("no seeds")
    signal = noise = 0.0
    for seed in seeds:
        run = simulate(parameters, fclk_hz, amplitude_fs, cycles, seed, kt_c=kt_c)
        powers = spectrum.band_powers(run["v"], fclk_hz, fclk_hz / (2 * OSR), run["tone_hz"])
        signal += powers[0]
        noise += powers[1]
    return 10 * math.log10(signal / noise)


# REPLAY
def replay(parameters, bits, u, x1_start, a1=ideal.A1):
    """Replay the first integrator alone on a given bitstream, noise-free.

    bits[n] is the decision v[n] in +/-1 and u[n] the input sample integrated with it
    (ud[n]), in full-scale units. x1_start is in full-scale units as well.
    Returns x1 after every cycle, len(bits) values.
    """
    parameters = check(parameters)
    bits = np.asarray(bits)
    if bits.dtype.kind not in "iuf" or bits.ndim != 1 or bits.size == 0:
        raise ModelError("bits must be a non-empty 1-D array of +/-1")
    bits = bits.astype(float)
    if not np.all(np.abs(bits) == 1):
        raise ModelError("bits must be +/-1")
    u = np.asarray(u)
    if u.dtype.kind not in "iuf":
        raise ModelError("u must be numeric")
    try:
        u = np.broadcast_to(u.astype(float), bits.shape)
    except ValueError:
        raise ModelError(f"u of shape {u.shape} does not match {bits.size} bits") from None
    if not np.all(np.isfinite(u)):
        raise ModelError("u holds NaN or infinite values")
    try:
        x1_start = float(x1_start)
        a1 = float(a1)
    except (TypeError, ValueError):
        raise ModelError("x1_start and a1 must be numbers") from None
    if not (math.isfinite(x1_start) and math.isfinite(a1) and a1 > 0):
        raise ModelError("x1_start must be finite and a1 positive")

    gain, leakage, settler, offset = _first_integrator(parameters, a1)

    trajectory = []
    state = x1_start
    for sample, decision in zip(u.tolist(), bits.tolist()):
        moved = gain * ((sample + offset) - decision) + leakage * state
        if settler is not None:
            moved = settler(moved)
        state = state + moved
        trajectory.append(state)
    return np.array(trajectory)
