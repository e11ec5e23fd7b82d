# ---------------------------------------------------------------- spectrum.py
# Bitstream spectrum and SNDR in the signal band

import numpy as np


class SpectrumError(ValueError):
    """A record whose spectrum cannot be measured."""


CLOCK = 51.2e3
BAND = 100.0
SIGNAL_SIDE_BINS = 3
DC_BINS = 3


def power_spectrum(samples):
    """One-sided power of each bin of a Hann-windowed record."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise SpectrumError("a record of at least 64 samples is needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not finite")
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    return np.abs(spectrum) ** 2


def sndr_db(samples, tone_bin, clock=CLOCK, band=BAND):
    """Signal to noise and distortion ratio over the band, for a coherent tone at tone_bin.

    The tone's power is read from its bin and SIGNAL_SIDE_BINS on each side (the Hann window's
    main lobe), and everything else from DC_BINS up to the band edge counts as noise and
    distortion.
    """
    power = power_spectrum(samples)
    size = len(samples)
    edge = int(np.floor(band * size / clock))
    if edge >= power.size:
        raise SpectrumError(f"band edge {band} Hz lies above half the clock")
    if not DC_BINS + SIGNAL_SIDE_BINS < tone_bin < edge - SIGNAL_SIDE_BINS:
        raise SpectrumError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS} to {edge})")
    signal_bins = np.arange(tone_bin - SIGNAL_SIDE_BINS, tone_bin + SIGNAL_SIDE_BINS + 1)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[DC_BINS:edge + 1] = True
    noise_mask = in_band.copy()
    noise_mask[signal_bins] = False
    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum()
    if not noise > 0:
        raise SpectrumError("no noise in the band, so the record cannot be real")
    return 10 * np.log10(signal / noise)


def bits_to_samples(text):
    """Bitstream text of '0' and '1' as samples of -1 and +1."""
    text = text.strip()
    if not text or set(text) - {"0", "1"}:
        raise SpectrumError("a bitstream holds only 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8).astype(float) * 2 - 97
