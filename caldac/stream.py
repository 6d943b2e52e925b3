# ==============================================================================
# stream.py : noise-shaped 5-bit stream of the DAC benches
# ==============================================================================

import functools

import numpy as np
from pydsm.delsig import simulateDSM, synthesizeNTF

# ------------------------------------------------------------------------------
# Stream parameters
# ------------------------------------------------------------------------------
SAMPLE_RATE   = 400e6
BANDWIDTH     = 20e6
OSR           = 10
ORDER         = 3
NTF_GAIN      = 2.0            # out-of-band gain, stable to -0.5 dBFS at 31 levels
LEVELS        = 32             # pydsm nlev, odd levels -31 to 31
FULL_SCALE    = 31
TONE_HZ       = 6.1e6
TONE_DBFS     = -1.0
CODE_MAX      = 31

# 6.1 MHz is coherent in 4000 samples at 400 MS/s
COHERENT_LENGTH = 4000


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------
@functools.lru_cache(maxsize=1)
def ntf():
    """Zero-optimised NTF as (zeros, poles, gain)."""
    return synthesizeNTF(ORDER, OSR, opt=1, H_inf=NTF_GAIN)


def tone(count, frequency=TONE_HZ, dbfs=TONE_DBFS):
    n = np.arange(count)
    amplitude = FULL_SCALE * 10.0 ** (dbfs / 20.0)
    return amplitude * np.sin(2.0 * np.pi * frequency / SAMPLE_RATE * n)


def modulate(count, frequency=TONE_HZ, dbfs=TONE_DBFS):
    """Levels and quantizer inputs of the modulator, started from rest."""
    if count < 1:
        raise ValueError(f"sample count must be positive, got {count}")
    levels, _, _, quantizer_in = simulateDSM(
        tone(count, frequency, dbfs), ntf(), nlev=LEVELS, store_y=True)
    levels = np.rint(levels).astype(int)
    return levels, np.asarray(quantizer_in, dtype=float)


def levels(count, frequency=TONE_HZ, dbfs=TONE_DBFS):
    return modulate(count, frequency, dbfs)[0]


def level_to_code(level):
    level = np.asarray(level)
    if np.any(level % 2 == 0) or np.any(np.abs(level) > FULL_SCALE):
        raise ValueError("levels must be odd integers from -31 to 31")
    return (level + FULL_SCALE) // 2


def codes(count, frequency=TONE_HZ, dbfs=TONE_DBFS):
    """Offset-binary codes 0 to 31 of the first count samples."""
    return level_to_code(levels(count, frequency, dbfs))


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def spectrum(samples, sample_rate=SAMPLE_RATE, full_scale=FULL_SCALE):
    """Hann-windowed one-sided spectrum in dBFS of a sine of amplitude full_scale.

    The window is the periodic Hann, so a coherent tone falls on exactly three
    bins and their power sum reads the tone's level.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("spectrum needs at least 16 finite samples")
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    reference = (full_scale * window.sum() / 2.0) ** 2 * 1.5
    frequency = np.arange(power.size) * sample_rate / count
    return frequency, 10.0 * np.log10(np.maximum(power / reference, 1e-30))


def inband_snr(samples, frequency=TONE_HZ, bandwidth=BANDWIDTH,
               sample_rate=SAMPLE_RATE):
    """SNR in dB over DC to bandwidth, tone as its bin and one either side.

    The two bins next to DC are left out, because the Hann window spreads
    the modulator's DC content into them.
    """
    freqs, dbfs = spectrum(samples, sample_rate)
    power = 10.0 ** (dbfs / 10.0)
    step = freqs[1]
    tone_bin = int(round(frequency / step))
    band_top = int(np.floor(bandwidth / step))
    if not 3 <= tone_bin <= band_top - 1:
        raise ValueError("tone lies outside the band")
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[2:band_top + 1].sum() - signal
    return 10.0 * np.log10(signal / noise)
