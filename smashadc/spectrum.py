import numpy as np

FULL_SCALE = 1.6  # code at a full-scale input


def windowed_power(samples):
    """Power in each bin of a Hann-windowed record, scaled so that the three main-lobe bins
    of a coherent full-scale sine add up to 1 (0 dBFS)."""
    samples = np.asarray(samples, dtype=float)
    window = np.hanning(len(samples) + 1)[:-1]
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    return np.abs(spectrum) ** 2 / (FULL_SCALE ** 2 * np.sum(window) ** 2 * 3 / 8)


def analyse(samples, tone_bin, band_bins):
    """In-band SNDR, SFDR and tone level of a coherently sampled tone.

    The tone occupies bins tone_bin-1..tone_bin+1 and DC bins 0 and 1 (Hann main lobes).
    Noise and distortion are the remaining bins up to band_bins.
    """
    power = windowed_power(samples)
    if not 3 <= tone_bin < band_bins - 1 or band_bins >= len(power):
        raise ValueError(f"tone bin {tone_bin} does not fit a band of {band_bins} bins clear of DC")
    tone = slice(tone_bin - 1, tone_bin + 2)
    signal = power[tone].sum()
    rest = np.concatenate([power[2:tone.start], power[tone.stop:band_bins + 1]])
    noise = rest.sum()
    spurs = [power[max(2, k - 1):k + 2].sum() for k in range(2, band_bins + 1) if abs(k - tone_bin) > 2]
    harmonic = {order: power[order * tone_bin - 1:order * tone_bin + 2].sum()
                for order in (2, 3) if order * tone_bin + 1 <= band_bins}
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "sfdr_dbc": 10 * np.log10(signal / max(spurs)),
        "signal_dbfs": 10 * np.log10(signal),
        **{f"hd{order}_dbc": 10 * np.log10(value / signal) for order, value in harmonic.items()},
    }
