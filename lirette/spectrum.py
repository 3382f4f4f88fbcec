import math

import numpy as np

MINIMUM_POINTS = 1024
MINIMUM_NOISE_BINS = 8

# The Hann main lobe of a DC component covers bins 0 and 1. Bin 2 is left out as well,
# so that the slow settling of a leaky integrator's offset from reset is not read as noise.
DC_BINS = 3

# A coherent tone lies in its own bin and the next one either side. Three bins each side
# are taken, so that a tone whose amplitude wanders over the record is not read as noise.
SIGNAL_HALF_WIDTH = 3

BIN_TOLERANCE = 1e-6  # of a bin


class SpectrumError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be positive and finite, got {value!r}")
    return value


def _record(bits):
    if bits is None:
        raise SpectrumError("no record")
    record = np.asarray(bits)
    if record.dtype.kind not in "biuf":
        raise SpectrumError(f"record must be numeric, got dtype {record.dtype}")
    if record.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, got shape {record.shape}")
    if record.size < MINIMUM_POINTS:
        raise SpectrumError(f"record of {record.size} points, need at least {MINIMUM_POINTS}")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds NaN or infinite values")
    return record


def hann(points):
    # periodic form, so that a coherent tone falls exactly into three bins
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def coherent_tone(points, fclk_hz, target_hz):
    """Return the frequency of the odd FFT bin nearest target_hz for a record of points.

    An odd bin count of cycles is coprime with a power-of-two record, so every
    sample lands on a different phase of the tone.
    """
    points = int(points)
    fclk_hz = _positive("fclk_hz", fclk_hz)
    target_hz = _positive("target_hz", target_hz)
    if points < MINIMUM_POINTS:
        raise SpectrumError(f"record of {points} points, need at least {MINIMUM_POINTS}")
    spacing = fclk_hz / points
    tone_bin = 2 * int(round((target_hz / spacing - 1) / 2)) + 1
    tone_bin = max(tone_bin, 1)
    if tone_bin >= points // 2:
        raise SpectrumError(f"target {target_hz} Hz is not below fclk/2")
    return tone_bin * spacing


def bins(points, fclk_hz, band_hz, tone_hz):
    """Return (tone bin, signal bins, noise bins) for a record of points."""
    spacing = fclk_hz / points
    if band_hz > fclk_hz / 2:
        raise SpectrumError(f"band {band_hz} Hz is above fclk/2 = {fclk_hz / 2} Hz")

    position = tone_hz / spacing
    tone_bin = int(round(position))
    if abs(position - tone_bin) > BIN_TOLERANCE:
        raise SpectrumError(f"tone {tone_hz} Hz is {position:.4f} bins, not on a bin of {spacing} Hz")
    if tone_hz > band_hz:
        raise SpectrumError(f"tone {tone_hz} Hz is outside the band of {band_hz} Hz")
    if tone_bin - SIGNAL_HALF_WIDTH < DC_BINS:
        raise SpectrumError(f"tone in bin {tone_bin} is too close to DC")

    band_bin = int(math.floor(band_hz / spacing + BIN_TOLERANCE))
    signal = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    noise = np.arange(DC_BINS, band_bin + 1)
    noise = noise[np.abs(noise - tone_bin) > SIGNAL_HALF_WIDTH]
    if noise.size < MINIMUM_NOISE_BINS:
        raise SpectrumError(f"only {noise.size} noise bins in the band")
    return tone_bin, signal, noise


def power_spectrum(bits):
    record = _record(bits)
    return np.abs(np.fft.rfft(hann(record.size) * record)) ** 2


def band_powers(bits, fclk_hz, band_hz, tone_hz):
    """Return (signal, noise and distortion) powers of a record, the second from DC to band_hz."""
    record = _record(bits)
    fclk_hz = _positive("fclk_hz", fclk_hz)
    band_hz = _positive("band_hz", band_hz)
    tone_hz = _positive("tone_hz", tone_hz)
    _, signal, noise = bins(record.size, fclk_hz, band_hz, tone_hz)

    spectrum = power_spectrum(record)
    signal_power = spectrum[signal].sum()
    noise_power = spectrum[noise].sum()
    if signal_power <= 0:
        raise SpectrumError("no signal at the tone")
    if noise_power <= 0:
        raise SpectrumError("no noise in the band, SNDR is unbounded")
    return signal_power, noise_power


def sndr_db(bits, fclk_hz, band_hz, tone_hz):
    """SNDR of a record against a coherent tone, noise and distortion from DC to band_hz."""
    signal_power, noise_power = band_powers(bits, fclk_hz, band_hz, tone_hz)
    return 10 * math.log10(signal_power / noise_power)
