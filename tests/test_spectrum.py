import math

import numpy as np
import pytest

from lirette import ideal, spectrum

FCLK = 25.6e6
POINTS = 65536
SPACING = FCLK / POINTS
BAND = FCLK / 256
AMPLITUDE = 10 ** (-6 / 20)


def sine(tone_hz, amplitude=AMPLITUDE, points=POINTS):
    return amplitude * np.sin(2 * np.pi * tone_hz * np.arange(points) / FCLK + 0.3)


# KNOWN ANSWERS
def test_tone_in_white_noise_reads_snr_from_powers():
    # a quarter of fclk as band, so that 16384 noise bins keep the estimate within 0.05 dB
    band = FCLK / 4
    tone = 1001 * SPACING
    sigma = 1e-3
    noise = sigma * np.random.default_rng(7).standard_normal(POINTS)
    expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * band / (FCLK / 2)))
    assert spectrum.sndr_db(sine(tone) + noise, FCLK, band, tone) == pytest.approx(expected, abs=0.2)


def test_doubled_noise_power_reads_3_db_lower():
    band = FCLK / 4
    tone = 1001 * SPACING
    noise = 1e-3 * np.random.default_rng(11).standard_normal(POINTS)
    single = spectrum.sndr_db(sine(tone) + noise, FCLK, band, tone)
    double = spectrum.sndr_db(sine(tone) + math.sqrt(2) * noise, FCLK, band, tone)
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.05)


def test_ideal_loop_sqnr_at_minus_6_dbfs():
    tone = spectrum.coherent_tone(POINTS, FCLK, BAND / 5)
    v, _, _ = ideal.run(sine(tone))
    assert 85 <= spectrum.sndr_db(v, FCLK, BAND, tone) <= 86


def test_signal_and_noise_are_not_swapped():
    tone = 51 * SPACING
    noise = 1e-2 * np.random.default_rng(3).standard_normal(POINTS)
    loud = spectrum.sndr_db(sine(tone, 0.5) + noise, FCLK, BAND, tone)
    quiet = spectrum.sndr_db(sine(tone, 0.05) + noise, FCLK, BAND, tone)
    assert loud - quiet == pytest.approx(20, abs=0.5)


def test_dc_offset_is_left_out():
    tone = 51 * SPACING
    noise = 1e-4 * np.random.default_rng(5).standard_normal(POINTS)
    clean = spectrum.sndr_db(sine(tone) + noise, FCLK, BAND, tone)
    shifted = spectrum.sndr_db(sine(tone) + noise + 0.1, FCLK, BAND, tone)
    assert shifted == pytest.approx(clean, abs=1e-3)


# BAND AND TONE
def test_tone_at_band_edge_is_read_and_beyond_it_raises():
    noise = 1e-4 * np.random.default_rng(9).standard_normal(POINTS)
    inside = 256 * SPACING
    assert spectrum.sndr_db(sine(inside) + noise, FCLK, BAND, inside) > 60
    outside = 257 * SPACING
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.sndr_db(sine(outside) + noise, FCLK, BAND, outside)


def test_off_bin_tone_raises():
    # half a bin off, the Hann skirt would spill signal into the noise bins, so it is refused
    tone = 51.5 * SPACING
    with pytest.raises(spectrum.SpectrumError, match="not on a bin"):
        spectrum.sndr_db(sine(tone), FCLK, BAND, tone)


def test_tone_near_dc_raises():
    noise = 1e-4 * np.random.default_rng(13).standard_normal(POINTS)
    with pytest.raises(spectrum.SpectrumError, match="too close to DC"):
        spectrum.sndr_db(sine(5 * SPACING) + noise, FCLK, BAND, 5 * SPACING)
    assert spectrum.sndr_db(sine(6 * SPACING) + noise, FCLK, BAND, 6 * SPACING) > 60


def test_band_above_nyquist_raises():
    tone = 51 * SPACING
    with pytest.raises(spectrum.SpectrumError, match="above fclk/2"):
        spectrum.sndr_db(sine(tone), FCLK, FCLK / 2 + SPACING, tone)


def test_coherent_tone_is_odd_bin_nearest_target():
    assert spectrum.coherent_tone(POINTS, FCLK, 20e3) / SPACING == 51
    assert spectrum.coherent_tone(POINTS, FCLK, 52 * SPACING) / SPACING in (51, 53)
    assert spectrum.coherent_tone(POINTS, FCLK, 54.2 * SPACING) / SPACING == 55
    assert spectrum.coherent_tone(POINTS, 6.4e6, 5e3) / (6.4e6 / POINTS) == 51


# GARBLED INPUT
@pytest.mark.parametrize("record", [
    None,
    [],
    np.zeros(0),
    np.full(POINTS, np.nan),
    np.concatenate((np.ones(POINTS - 1), [np.inf])),
    ["1", "-1"] * (POINTS // 2),
    "1-1-1",
    np.ones((2, POINTS // 2)),
    np.ones(512),
    np.ones(POINTS, dtype=complex),
])
def test_garbled_record_raises(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, FCLK, BAND, 51 * SPACING)


@pytest.mark.parametrize("fclk, band, tone", [
    (0.0, BAND, 51 * SPACING),
    (float("nan"), BAND, 51 * SPACING),
    (FCLK, -BAND, 51 * SPACING),
    (FCLK, BAND, None),
    (FCLK, "100k", 51 * SPACING),
])
def test_garbled_frequency_raises(fclk, band, tone):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(sine(51 * SPACING), fclk, band, tone)
