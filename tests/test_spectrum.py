import numpy as np
import pytest

from smashadc import sine, spectrum

N = sine.RECORD
n = np.arange(N)


def tone(amplitude, bin_=sine.TONE_BIN, phase=0.4):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def white(sigma, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, N)


def expected_sndr(amplitude, sigma, bins):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (N / 2)))


def test_pure_tone_with_known_in_band_error():
    amplitude, small = 1.6 * 10 ** (-3 / 20), 1e-3
    record = tone(amplitude) + small * np.sin(2 * np.pi * 6 * n / N) + small * np.sin(2 * np.pi * 9 * n / N + 2.0)
    figures = spectrum.analyse(record, sine.TONE_BIN, sine.BAND_BINS)
    assert figures["sndr_db"] == pytest.approx(10 * np.log10(amplitude ** 2 / (2 * small ** 2)), abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(-3.0, abs=0.01)


def test_white_noise_reads_its_in_band_share():
    amplitude, sigma = 1.6 * 10 ** (-3 / 20), 1e-3
    noise_bins = sine.BAND_BINS - (sine.TONE_BIN + 1)  # bins 5 to 10
    powers = [10 ** (-spectrum.analyse(tone(amplitude) + white(sigma, seed), sine.TONE_BIN, sine.BAND_BINS)["sndr_db"] / 10)
              for seed in range(40)]
    assert -10 * np.log10(np.mean(powers)) == pytest.approx(expected_sndr(amplitude, sigma, noise_bins), abs=0.6)


def test_tone_level_catches_a_factor_of_two():
    full = spectrum.analyse(tone(1.6), sine.TONE_BIN, sine.BAND_BINS)["signal_dbfs"]
    half = spectrum.analyse(tone(0.8), sine.TONE_BIN, sine.BAND_BINS)["signal_dbfs"]
    assert full == pytest.approx(0.0, abs=0.01)
    assert half == pytest.approx(-6.02, abs=0.01)


def test_second_harmonic_at_60_dbc_is_seen():
    amplitude = 1.6 * 10 ** (-3 / 20)
    record = tone(amplitude) + amplitude * 1e-3 * np.sin(2 * np.pi * 2 * sine.TONE_BIN * n / N + 1.0) + white(1e-6)
    figures = spectrum.analyse(record, sine.TONE_BIN, sine.BAND_BINS)
    assert figures["sndr_db"] <= 60.0
    assert figures["hd2_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert figures["sfdr_dbc"] == pytest.approx(60.0, abs=0.2)


def test_out_of_band_noise_is_not_counted():
    amplitude = 1.6 * 10 ** (-3 / 20)
    loud = 0.05 * np.sin(2 * np.pi * 200 * n / N)  # 160 kHz
    figures = spectrum.analyse(tone(amplitude) + loud + white(1e-6), sine.TONE_BIN, sine.BAND_BINS)
    assert figures["sndr_db"] > 100


def test_tone_too_close_to_dc_is_refused():
    with pytest.raises(ValueError):
        spectrum.analyse(tone(1.0, 2), 2, sine.BAND_BINS)
