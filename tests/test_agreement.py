import numpy as np
import pytest

from lirette import agreement, ideal, model

PERIOD = 1 / 25.6e6
VDD = 1.2
FULL_SCALE = 0.8
T_ENABLE = 100e-9
RELEASE = 17


# SYNTHETIC RUN
def make_run(states, bits, release=RELEASE, cycles=300):
    """Waveforms with ready rising at the start of cycle release.

    Cycle n runs from T_ENABLE + n periods with phi2 high over its second half. Its bit is bits[n] from the
    cycle's start, and x1 moves to states[n] (full-scale units) early in its phi2.
    """
    time, phi2, x1p, x1n, bit, ready = [], [], [], [], [], []
    previous = 0.0
    for n in range(cycles):
        start = T_ENABLE + n * PERIOD
        state = states[n] if n < len(states) else states[-1]
        decision = bits[n] if n < len(bits) else bits[-1]
        points = ((0.01, 0.0, previous), (0.49, 0.0, previous), (0.51, VDD, previous), (0.60, VDD, state),
                  (0.90, VDD, state), (0.92, 0.0, state))
        for offset, level, value in points:
            time.append(start + offset * PERIOD)
            phi2.append(level)
            x1p.append(0.6 + value * FULL_SCALE / 2)
            x1n.append(0.6 - value * FULL_SCALE / 2)
            bit.append(VDD if decision > 0 else 0.0)
            ready.append(VDD if n >= release else 0.0)
        previous = state
    zeros = np.zeros(len(time))
    waveforms = {"time": np.array(time), "phi2": np.array(phi2), "x1p": np.array(x1p), "x1n": np.array(x1n),
                 "bit": np.array(bit), "ready": np.array(ready), "x2p": zeros, "x2n": zeros, "phi2d": zeros,
                 "power": zeros}
    parameters = {"vdd": VDD, "full_scale": FULL_SCALE, "t_enable": T_ENABLE, "fclk": 1 / PERIOD}
    return waveforms, parameters


def ideal_trajectory(cycles=RELEASE + agreement.CYCLES + 10):
    level = np.full(cycles - RELEASE, agreement.LEVEL)
    bits, states, _ = ideal.run(level[None, :])
    # ideal.run gives the state that each decision sees, so the state after a cycle is the next entry
    after = np.concatenate((states[0, 1:], [states[0, -1] + ideal.A1 * (level[-1] - bits[0, -1])]))
    return np.concatenate((np.zeros(RELEASE), after)), np.concatenate((np.ones(RELEASE), bits[0])), level


# SAMPLES
def test_samples_start_at_the_release_and_pair_each_state_with_its_bit():
    states, bits, _ = ideal_trajectory()
    waveforms, parameters = make_run(states, bits)
    start, x1, decisions = agreement.samples(waveforms, parameters)
    assert start == pytest.approx(0.0, abs=1e-12)
    assert len(x1) == agreement.CYCLES
    assert np.allclose(x1, states[RELEASE:RELEASE + agreement.CYCLES], atol=1e-9)
    assert np.array_equal(decisions, bits[RELEASE:RELEASE + agreement.CYCLES])


def test_samples_fail_without_ready_or_enough_cycles():
    states, bits, _ = ideal_trajectory()
    waveforms, parameters = make_run(states, bits)
    no_ready = dict(waveforms)
    del no_ready["ready"]
    with pytest.raises(agreement.AgreementError):
        agreement.samples(no_ready, parameters)
    short, parameters = make_run(states, bits, cycles=RELEASE + 100)
    with pytest.raises(agreement.AgreementError):
        agreement.samples(short, parameters)
    never, parameters = make_run(states, bits, release=10_000)
    with pytest.raises(agreement.AgreementError):
        agreement.samples(never, parameters)


# FIGURE
def test_rms_error_reads_a_known_ratio_in_both_orders():
    reference = np.sin(np.arange(256))
    assert agreement.rms_error_pct(reference, 1.2 * reference) == pytest.approx(20.0)
    assert agreement.rms_error_pct(1.2 * reference, reference) == pytest.approx(100 * (1 - 1 / 1.2))


def test_rms_error_fails_on_garbled_input():
    good = np.sin(np.arange(256))
    for transistor, replayed in ((good, good[:-1]), (np.zeros(256), good), (good, np.full(256, np.nan)),
                                 (good[:1], good[:1]), (np.ones((2, 128)), np.ones((2, 128)))):
        with pytest.raises(agreement.AgreementError):
            agreement.rms_error_pct(transistor, replayed)


# REPLAY
def replay_case(a1):
    states, bits, level = ideal_trajectory()
    transistor = states[RELEASE:RELEASE + agreement.CYCLES]
    decisions = bits[RELEASE:RELEASE + agreement.CYCLES]
    # ideal.run starts with no sample held, so its first cycle integrates zero input
    held = np.concatenate(([0.0], level[:agreement.CYCLES - 1]))
    replayed = model.replay(model.DEFAULTS, decisions, held, 0.0, a1=a1)
    return agreement.rms_error_pct(transistor, replayed)


def test_gains_a_twentieth_of_a_percent_apart_agree():
    assert replay_case(ideal.A1 * 1.0005) < 10
    assert replay_case(ideal.A1 / 1.0005) < 10


def test_an_8_pf_integrating_capacitor_fails():
    assert replay_case(ideal.A1 / 2) > 10
