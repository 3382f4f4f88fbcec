import numpy as np
import pytest

from lirette import ideal

FULL_SCALE = 0.8
POINTS = 65536
TONE_BIN = 83


def tone(dbfs):
    return 10 ** (dbfs / 20) * np.sin(2 * np.pi * TONE_BIN * np.arange(POINTS) / POINTS)


def component(x):
    window = np.hanning(len(x))
    return np.fft.rfft(window * x)[TONE_BIN]


def test_first_decision_sees_delayed_input_and_sign_of_zero():
    v, x1, x2 = ideal.run([-0.9, 0.0, 0.0])
    assert v[0] == 1.0
    assert x1[1] == pytest.approx(-0.25)
    assert x2[1] == pytest.approx(-0.2)
    assert v[1] == -1.0


@pytest.mark.parametrize("level", [-0.5, -0.3137, 0.0, 0.123, 0.4471, 0.5])
def test_bitstream_mean_follows_dc_input(level):
    cycles = 4096
    v, _, _ = ideal.run_dc([level], cycles)
    assert abs(v.mean() - level * (cycles - 1) / cycles) < 2 / cycles


def test_noise_transfer_is_second_order():
    # v - ud is a second difference of a bounded sequence exactly when NTF = (1 - 1/z)^2
    u = tone(-6)
    v, _, _ = ideal.run(u)
    error = v - np.concatenate(([0.0], u[:-1]))
    assert np.max(np.abs(np.cumsum(np.cumsum(error)))) < 10


def test_noise_transfer_check_catches_first_order_loop():
    u = tone(-6)
    v, _, _ = ideal.run(u, c2=0.0, d2=0.8)
    error = v - np.concatenate(([0.0], u[:-1]))
    assert np.max(np.abs(np.cumsum(np.cumsum(error)))) > 100


def test_signal_transfer_is_pure_delay():
    u = tone(-6)
    v, x1, _ = ideal.run(u)
    delay = np.exp(-2j * np.pi * TONE_BIN / POINTS)
    assert abs(component(v) / (component(u) * delay) - 1) < 1e-3
    assert abs(component(x1) / component(u)) < 0.01


def test_integrator_peaks_at_minus_6_dbfs():
    _, x1, x2 = ideal.run(tone(-6))
    assert np.max(np.abs(x1)) * FULL_SCALE == pytest.approx(0.35, rel=0.15)
    assert np.max(np.abs(x2)) * FULL_SCALE == pytest.approx(0.29, rel=0.15)


def test_steady_swing():
    swing1, swing2 = ideal.steady_swing()
    assert swing1 == pytest.approx(0.48125, rel=0.01)
    assert swing2 == pytest.approx(0.3872, rel=0.01)

    _, x1, x2 = ideal.run_dc([-0.51, -0.5, 0.0, 0.5, 0.51], 4096)
    assert np.max(np.abs(x1)) <= swing1 / 1.1 + 1e-12
    assert np.max(np.abs(x2)) <= swing2 / 1.1 + 1e-12
