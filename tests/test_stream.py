# ==============================================================================
# test_stream.py : tests of the noise-shaped code stream
# ==============================================================================

import numpy as np
import pytest

from caldac import stream

LONG = 4 * stream.COHERENT_LENGTH


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
def test_codes_lie_in_range_and_use_the_span():
    codes = stream.codes(LONG)
    assert codes.dtype.kind == "i"
    assert codes.min() >= 0 and codes.max() <= 31
    assert codes.max() - codes.min() >= 28


def test_codes_are_deterministic():
    assert np.array_equal(stream.codes(300), stream.codes(300))
    assert np.array_equal(stream.codes(104), stream.codes(1000)[:104])


def test_level_to_code_is_offset_binary():
    assert stream.level_to_code([-31, -1, 1, 31]).tolist() == [0, 15, 16, 31]
    with pytest.raises(ValueError):
        stream.level_to_code([2])
    with pytest.raises(ValueError):
        stream.level_to_code([33])


def test_levels_are_odd_and_follow_the_tone():
    levels = stream.levels(LONG)
    assert np.all(levels % 2 == 1)

    # positive half-cycles of the tone give a positive mean level
    tone = stream.tone(LONG)
    assert levels[tone > 20].mean() > 20
    assert levels[tone < -20].mean() < -20


# ------------------------------------------------------------------------------
# Modulator stability
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("dbfs", [-1.0, -0.5])
def test_quantizer_never_overloads(dbfs):
    levels, quantizer_in = stream.modulate(LONG, dbfs=dbfs)
    assert np.max(np.abs(quantizer_in - levels)) <= 1.0 + 1e-9


def test_ntf_out_of_band_gain():
    zeros, poles, gain = stream.ntf()
    z = np.exp(1j * np.linspace(0, np.pi, 2001))
    response = np.abs(np.prod([z - zero for zero in zeros], axis=0)
                      / np.prod([z - pole for pole in poles], axis=0))
    assert response.max() == pytest.approx(stream.NTF_GAIN, rel=0.01)
    assert np.all(np.abs(poles) < 1)


# ------------------------------------------------------------------------------
# Spectrum helpers on known signals
# ------------------------------------------------------------------------------
def test_full_scale_sine_reads_zero_dbfs_and_half_reads_minus_six():
    count = stream.COHERENT_LENGTH
    freqs, full = stream.spectrum(stream.tone(count, dbfs=0.0))
    _, half = stream.spectrum(stream.tone(count, dbfs=0.0) / 2)
    peak = int(np.argmax(full))
    assert freqs[peak] == pytest.approx(6.1e6, abs=1.0)

    def level(dbfs):
        return 10 * np.log10(np.sum(10 ** (dbfs[peak - 1:peak + 2] / 10)))

    assert level(full) == pytest.approx(0.0, abs=0.01)
    assert level(half) == pytest.approx(-6.02, abs=0.01)


def test_snr_of_two_known_tones():
    count = stream.COHERENT_LENGTH
    n = np.arange(count)
    signal = 31 * np.sin(2 * np.pi * 61 * n / count)
    spur = 0.031 * np.sin(2 * np.pi * 150 * n / count)
    assert stream.inband_snr(signal + spur) == pytest.approx(60.0, abs=0.01)
    assert stream.inband_snr(signal + 2 * spur) == pytest.approx(53.98,
                                                                 abs=0.01)


def test_snr_rejects_a_tone_outside_the_band():
    with pytest.raises(ValueError):
        stream.inband_snr(stream.tone(stream.COHERENT_LENGTH),
                          frequency=30e6)


# ------------------------------------------------------------------------------
# Shaped stream
# ------------------------------------------------------------------------------
def test_stream_tone_is_6p1_mhz_at_minus_1_dbfs():
    freqs, dbfs = stream.spectrum(stream.levels(LONG))
    band = freqs <= stream.BANDWIDTH
    peak = int(np.argmax(np.where(band, dbfs, -300)))
    level = 10 * np.log10(np.sum(10 ** (dbfs[peak - 1:peak + 2] / 10)))
    assert freqs[peak] == pytest.approx(6.1e6, abs=1.0)
    assert level == pytest.approx(-1.0, abs=0.05)


def test_shaped_stream_inband_sqnr():
    # 71.8 dB for this NTF, from a 16000-sample run of the modulator
    snr = stream.inband_snr(stream.levels(LONG))
    assert 70.0 < snr < 74.0
