"""Hann-windowed spectrum of a bitstream, its in-band tone level and SNDR."""

import numpy as np

SAMPLE_RATE_HZ = 20e6
CENTRE_HZ = 5e6
BANDWIDTH_HZ = 200e3

# A sine of amplitude 1 in +-1 units is 0 dBFS.
FULL_SCALE_POWER = 0.5

# The Hann main lobe reaches its first nulls two bins either side of the tone.
LOBE_HALF_WIDTH_BINS = 2.0

MINIMUM_SAMPLES = 16


def as_signal(values, name="signal", minimum=MINIMUM_SAMPLES):
    """Return values as a finite 1-D float array, or raise ValueError naming them."""
    try:
        signal = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if signal.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D sequence, got shape {signal.shape}")
    if signal.size < minimum:
        raise ValueError(f"{name}: {signal.size} samples, need at least {minimum}")
    if not np.all(np.isfinite(signal)):
        raise ValueError(f"{name}: contains NaN or infinite samples")
    return signal


def bits_to_bipolar(bits, name="bits"):
    """Map bits 1 and 0 to +1 and -1."""
    values = as_signal(bits, name)
    if not np.all((values == 0) | (values == 1)):
        bad = int(np.flatnonzero((values != 0) & (values != 1))[0])
        raise ValueError(f"{name}: sample {bad} is {values[bad]!r}, not 0 or 1")
    return 2.0 * values - 1.0


def hann(length):
    """Periodic Hann window, so that a tone on a bin has exactly three non-zero bins."""
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(length) / length)


def power_spectrum(signal, sample_rate_hz=SAMPLE_RATE_HZ):
    """One-sided power per bin relative to a full-scale sine, with the bin frequencies.

    The scaling makes the sum over a tone's main lobe equal to its power, and a bin of white
    noise equal to the noise power in one bin width.
    """
    signal = as_signal(signal)
    length = signal.size
    window = hann(length)
    spectrum = np.fft.rfft(signal * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (length * np.sum(window**2))
    power[0] /= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0
    frequencies = np.fft.rfftfreq(length, d=1.0 / sample_rate_hz)
    return frequencies, power / FULL_SCALE_POWER


def spectrum_dbfs(signal, sample_rate_hz=SAMPLE_RATE_HZ):
    """Bin amplitudes in dBFS for plotting, where a full-scale sine on a bin peaks at 0 dBFS."""
    signal = as_signal(signal)
    window = hann(signal.size)
    amplitude = np.abs(np.fft.rfft(signal * window)) / (np.sum(window) / 2.0)
    frequencies = np.fft.rfftfreq(signal.size, d=1.0 / sample_rate_hz)
    return frequencies, 20.0 * np.log10(np.maximum(amplitude, 1e-15))


def band_bins(length, sample_rate_hz=SAMPLE_RATE_HZ, centre_hz=CENTRE_HZ, bandwidth_hz=BANDWIDTH_HZ):
    """Bins whose frequency lies within the band, the DC lobe left out."""
    if length < MINIMUM_SAMPLES:
        raise ValueError(f"record of {length} samples, need at least {MINIMUM_SAMPLES}")
    if bandwidth_hz <= 0:
        raise ValueError(f"bandwidth_hz is {bandwidth_hz}, must be positive")
    bin_hz = sample_rate_hz / length
    bins = np.arange(length // 2 + 1)

    # Half a part per million of a bin keeps an edge that falls exactly on a bin inside
    tolerance = 0.5e-6 * bin_hz
    inside = np.abs(bins * bin_hz - centre_hz) <= bandwidth_hz / 2.0 + tolerance
    inside &= bins >= LOBE_HALF_WIDTH_BINS
    if not np.any(inside):
        raise ValueError(
            f"no bin of a {length}-sample record lies within {bandwidth_hz:g} Hz around {centre_hz:g} Hz"
        )
    return bins[inside]


def lobe_bins(length, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    """Bins inside the Hann main lobe of a tone, up to but not including its nulls."""
    tone_bin = tone_hz * length / sample_rate_hz
    if not LOBE_HALF_WIDTH_BINS <= tone_bin <= length / 2 - LOBE_HALF_WIDTH_BINS:
        raise ValueError(f"tone at {tone_hz:g} Hz is too close to DC or to half the sample rate")
    bins = np.arange(length // 2 + 1)
    return bins[np.abs(bins - tone_bin) < LOBE_HALF_WIDTH_BINS - 1e-9]


def tone_dbfs(signal, tone_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    """Level of the tone in dBFS, from the power in its main lobe."""
    signal = as_signal(signal)
    _, power = power_spectrum(signal, sample_rate_hz)
    lobe = lobe_bins(signal.size, tone_hz, sample_rate_hz)
    tone_power = np.sum(power[lobe])
    if tone_power <= 0:
        raise ValueError(f"no power at {tone_hz:g} Hz")
    return 10.0 * np.log10(tone_power)


def sndr_db(
    signal,
    tone_hz=None,
    sample_rate_hz=SAMPLE_RATE_HZ,
    centre_hz=CENTRE_HZ,
    bandwidth_hz=BANDWIDTH_HZ,
):
    """In-band SNDR in dB.

    The tone is the power in its main lobe, and noise plus distortion is the sum of the other
    in-band bins. With no tone_hz the largest in-band bin is taken as the tone.
    """
    signal = as_signal(signal)
    length = signal.size
    _, power = power_spectrum(signal, sample_rate_hz)
    band = band_bins(length, sample_rate_hz, centre_hz, bandwidth_hz)

    # Tone
    if tone_hz is None:
        tone_hz = band[np.argmax(power[band])] * sample_rate_hz / length
    if abs(tone_hz - centre_hz) > bandwidth_hz / 2.0:
        raise ValueError(f"tone at {tone_hz:g} Hz lies outside the band")
    lobe = lobe_bins(length, tone_hz, sample_rate_hz)
    tone_power = np.sum(power[lobe])

    # Noise and distortion
    noise_bins = np.setdiff1d(band, lobe)
    if noise_bins.size == 0:
        raise ValueError("the tone's main lobe covers the whole band, so no noise bin is left")
    noise_power = np.sum(power[noise_bins])
    if tone_power <= 0 or noise_power <= 0:
        raise ValueError(f"tone power {tone_power:g} and noise power {noise_power:g} must both be positive")
    return 10.0 * np.log10(tone_power / noise_power)
