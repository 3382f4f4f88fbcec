import json
import math
import time
from pathlib import Path

import numpy as np
import pytest

from lirette import ideal, model, spectrum

FCLK = 25.6e6
BAND = FCLK / 256
AMPLITUDE = 10 ** (-6 / 20)
CYCLES = 65536
BOLTZMANN = 1.380649e-23
CASES = Path(__file__).parent / "cases"


def parameters(**changes):
    values = dict(model.DEFAULTS)
    values.update(changes)
    return values


def sndr(values, noise, seed=1, cycles=CYCLES):
    run = model.simulate(values, FCLK, AMPLITUDE, cycles, seed, noise=noise)
    return spectrum.sndr_db(run["v"], FCLK, BAND, run["tone_hz"])


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def replay_case(cycles=256):
    # ideal loop from reset at a -6 dBFS DC input, as in the agreement bench
    v, x1, _ = ideal.run(np.full(cycles + 1, AMPLITUDE))
    delayed = np.concatenate(([0.0], np.full(cycles - 1, AMPLITUDE)))
    return v[:cycles], delayed, x1


# IDEAL LIMIT
def test_defaults_without_noise_equal_ideal_loop():
    run = model.simulate(model.DEFAULTS, FCLK, AMPLITUDE, CYCLES, 1, noise=False)
    v, x1, x2 = ideal.run(run["u"])
    assert np.array_equal(run["v"], v)
    assert np.array_equal(run["x1"], x1)
    assert np.array_equal(run["x2"], x2)


def test_defaults_replay_ideal_first_integrator():
    bits, delayed, x1 = replay_case()
    assert np.array_equal(model.replay(model.DEFAULTS, bits, delayed, 0.0), x1[1:])


def test_point_takes_well_under_a_minute():
    start = time.process_time()
    model.sndr_point(parameters(ota1_gain_db=60, ota1_tau_s=1.5e-9, ota1_slew_v_per_s=1e8), FCLK)
    assert time.process_time() - start < 10


# REPLAY
def test_halved_a1_changes_replayed_rms():
    bits, delayed, _ = replay_case()
    nominal = rms(model.replay(model.DEFAULTS, bits, delayed, 0.0))
    halved = rms(model.replay(model.DEFAULTS, bits, delayed, 0.0, a1=0.125))
    assert abs(halved / nominal - 1) > 0.4


def test_close_values_give_close_replayed_rms():
    bits, delayed, _ = replay_case()
    base = parameters(ota1_gain_db=60, ota1_tau_s=1.5e-9)
    nominal = rms(model.replay(base, bits, delayed, 0.0))
    close_gain = parameters(ota1_gain_db=60 + 20 * math.log10(1.0005), ota1_tau_s=1.5e-9)
    assert abs(rms(model.replay(close_gain, bits, delayed, 0.0)) / nominal - 1) < 0.1
    close_a1 = rms(model.replay(base, bits, delayed, 0.0, a1=0.25 * 1.0005))
    assert abs(close_a1 / nominal - 1) < 0.1


def test_replay_starts_from_given_state():
    bits, delayed, _ = replay_case(16)
    trajectory = model.replay(model.DEFAULTS, bits, delayed, 0.3)
    assert len(trajectory) == 16
    assert trajectory[0] == pytest.approx(0.3 + 0.25 * (0.0 - bits[0]))
    assert trajectory[1] == pytest.approx(trajectory[0] + 0.25 * (AMPLITUDE - bits[1]))


def test_a1_is_not_a_parameter():
    bits, delayed, _ = replay_case()
    with pytest.raises(model.ModelError, match="unknown"):
        model.replay(dict(model.DEFAULTS, a1=0.125), bits, delayed, 0.0)
    with pytest.raises(model.ModelError, match="unknown"):
        model.simulate(dict(model.DEFAULTS, a1=0.125), FCLK, AMPLITUDE, 1024, 1)


def test_replay_rejects_garbled_bits():
    with pytest.raises(model.ModelError):
        model.replay(model.DEFAULTS, [1, 0, -1], 0.5, 0.0)
    with pytest.raises(model.ModelError):
        model.replay(model.DEFAULTS, [], 0.5, 0.0)
    with pytest.raises(model.ModelError):
        model.replay(model.DEFAULTS, [1, -1], [0.5, float("nan")], 0.0)
    with pytest.raises(model.ModelError):
        model.replay(model.DEFAULTS, [1, -1], [0.5, 0.5, 0.5], 0.0)


# SETTLING
def test_settling_linear_and_slewing():
    assert model.settle(1.0, 1e-9, math.inf, 5e-9) == pytest.approx(1 - math.exp(-5))
    # 0.3 V at 2e7 V/s slews for 13 ns, leaving 2e7 * 2 ns * exp(-2) after 17 ns
    assert model.settle(0.3, 2e-9, 2e7, 17e-9) == pytest.approx(0.3 - 0.04 * math.exp(-2))
    assert model.settle(-0.3, 2e-9, 2e7, 10e-9) == pytest.approx(-0.2)
    assert model.settle(0.3, 0.0, 2e7, 10e-9) == pytest.approx(0.2)


def test_slow_slewing_lowers_sndr():
    ideal_sqnr = sndr(model.DEFAULTS, noise=False)
    assert sndr(parameters(ota1_tau_s=2e-9, ota1_slew_v_per_s=2e7), noise=False) < ideal_sqnr - 10


# FINITE GAIN
def test_leak_of_finite_gain():
    pole, factor = model.leak(40, 0.5)
    assert pole == pytest.approx(1.01 / 1.015)
    assert factor == pytest.approx(1 / 1.015)
    assert model.leak(math.inf, 0.5) == (1.0, 1.0)


def test_finite_gain_of_40_db_lowers_sndr():
    ideal_sqnr = sndr(model.DEFAULTS, noise=False)
    assert sndr(parameters(ota1_gain_db=40), noise=False) < ideal_sqnr - 0.5
    assert sndr(parameters(ota1_gain_db=30), noise=False) < ideal_sqnr - 2


# NOISE
def test_ktc_floor_at_27_c():
    # Capacitors are scaled down 25 times so that kT/C sits 14 dB over the quantization noise,
    # and four times the usual record keeps the estimate of the floor within 0.2 dB.
    cap_scale = 0.04
    cycles = 4 * CYCLES
    values = parameters(cap_scale=cap_scale)
    sqnr = sndr(values, noise=False, cycles=cycles)
    read = sndr(values, noise=True, cycles=cycles)

    kt = BOLTZMANN * 300.15
    signal = (AMPLITUDE * model.FULL_SCALE) ** 2 / 2
    thermal = 2 * 4 * kt / (1e-12 * cap_scale) / 128  # input and DAC pairs
    expected = -10 * math.log10(thermal / signal + 10 ** (-sqnr / 10))
    assert read == pytest.approx(expected, abs=1.0)


def test_ktc_follows_temperature():
    cold = model.variances(parameters(temp_c=-40.0), FCLK)["first"]
    hot = model.variances(parameters(temp_c=85.0), FCLK)["first"]
    assert hot / cold == pytest.approx(358.15 / 233.15)


def test_white_density_is_sampled_over_the_noise_bandwidth():
    quiet = model.variances(model.DEFAULTS, FCLK)["first"]
    noisy = model.variances(parameters(ota1_white_v2_hz=1e-15, ota1_tau_s=2e-9), FCLK)["first"]
    assert (noisy - quiet) * model.FULL_SCALE ** 2 == pytest.approx(1e-15 / 8e-9)
    with pytest.raises(model.ModelError, match="tau"):
        model.variances(parameters(ota2_white_v2_hz=1e-15), FCLK)


def test_flicker_density():
    generator = np.random.default_rng(2)
    points = 65536
    trace = model.flicker(points, FCLK, 1e-6, generator)
    # power from bin 64 to 1024 against the integral of 1e-6/f
    spectrum_bins = np.abs(np.fft.rfft(trace)) ** 2 * 2 / (FCLK * points)
    spacing = FCLK / points
    read = spectrum_bins[64:1024].sum() * spacing
    assert read == pytest.approx(1e-6 * math.log(1024 / 64), rel=0.1)


def test_chopper_removes_flicker():
    values = parameters(ota1_flicker_v2=4e-10, chopper_unchopped_fraction=0.0)
    chopped = sndr(values, noise=True)
    values["chopper_unchopped_fraction"] = 1.0
    assert sndr(values, noise=True) < chopped - 3


def test_seed_fixes_the_run():
    values = parameters(comparator_noise_v_rms=0.01)
    first = model.simulate(values, FCLK, AMPLITUDE, 4096, 5)
    again = model.simulate(values, FCLK, AMPLITUDE, 4096, 5)
    other = model.simulate(values, FCLK, AMPLITUDE, 4096, 6)
    assert np.array_equal(first["x1"], again["x1"])
    assert not np.array_equal(first["x1"], other["x1"])


# COMPARATOR
def test_comparator_offset_is_shaped():
    ideal_sqnr = sndr(model.DEFAULTS, noise=False)
    for offset in (0.01, -0.01):
        assert sndr(parameters(comparator_offset_v=offset), noise=False) == pytest.approx(ideal_sqnr, abs=1.0)


def test_comparator_noise_of_100_mv_lowers_sndr():
    assert sndr(parameters(comparator_noise_v_rms=0.1), noise=True) < sndr(model.DEFAULTS, noise=True) - 5


# PARAMETERS
def test_parameter_names():
    assert set(model.PARAMETER_NAMES) == set(model.DEFAULTS)
    assert len(model.PARAMETER_NAMES) == 17


@pytest.mark.parametrize("change", [
    {"ota1_tau_s": None},
    {"ota1_tau_s": "1.5n"},
    {"ota1_tau_s": float("nan")},
    {"ota1_tau_s": math.inf},
    {"ota1_gain_db": -math.inf},
    {"temp_c": math.inf},
    {"comparator_noise_v_rms": -1e-3},
    {"chopper_unchopped_fraction": 1.5},
    {"window_s": 0.0},
    {"cap_scale": True},
    {"ota3_gain_db": 60.0},
])
def test_bad_parameter_raises(change):
    with pytest.raises(model.ModelError):
        model.simulate(parameters(**change), FCLK, AMPLITUDE, 1024, 1)


def test_missing_parameter_raises():
    values = parameters()
    del values["ota2_tau_s"]
    with pytest.raises(model.ModelError, match="missing"):
        model.sndr_point(values, FCLK)
    with pytest.raises(model.ModelError):
        model.replay(values, [1, -1], 0.5, 0.0)
    with pytest.raises(model.ModelError):
        model.simulate(None, FCLK, AMPLITUDE, 1024, 1)


def test_bad_clock_seed_or_tone_raises():
    with pytest.raises(model.ModelError):
        model.simulate(model.DEFAULTS, float("nan"), AMPLITUDE, 1024, 1)
    with pytest.raises(model.ModelError, match="seed"):
        model.simulate(model.DEFAULTS, FCLK, AMPLITUDE, 1024, None)
    with pytest.raises(model.ModelError, match="tone_hz"):
        model.simulate(model.DEFAULTS, FCLK, AMPLITUDE, 1024, 1, tone_hz=FCLK)


# SEEDS
def test_figure_moves_less_than_a_fifth_of_a_db_between_sets_of_seeds():
    case = json.loads((CASES / "model_tt_6.4_sample_4.json").read_text())
    figures = [model.sndr_point(case["parameters"], case["fclk_hz"], seeds=range(first, first + len(model.SEEDS)))
               for first in (1, 1001, 2001)]
    assert max(figures) - min(figures) < 0.2


def test_one_seed_alone_spreads_wider_than_the_figure_allows():
    case = json.loads((CASES / "model_tt_6.4_sample_4.json").read_text())
    singles = [model.sndr_point(case["parameters"], case["fclk_hz"], seeds=[seed]) for seed in range(1, 9)]
    assert max(singles) - min(singles) > 0.4


def test_no_seeds_fails():
    with pytest.raises(model.ModelError):
        model.sndr_point(model.DEFAULTS, FCLK, seeds=[])


def test_kt_c_can_be_taken_out_for_the_budget():
    quiet = model.variances(model.DEFAULTS, FCLK, kt_c=False)
    assert all(value == 0.0 for value in quiet.values())
    noisy = model.variances(parameters(ota1_white_v2_hz=1e-15, ota1_tau_s=2e-9), FCLK, kt_c=False)["first"]
    assert noisy == pytest.approx(1e-15 / (4 * 2e-9) / model.FULL_SCALE ** 2)
