"""Synthetic signals with known answers for the measurement tests."""

import numpy as np

SAMPLE_RATE_HZ = 20e6


def tone(length, amplitude, frequency_hz, phase_rad=0.0, sample_rate_hz=SAMPLE_RATE_HZ):
    n = np.arange(length)
    return amplitude * np.cos(2.0 * np.pi * frequency_hz / sample_rate_hz * n + phase_rad)


def bandpass_modulator(signal, order=2):
    """Ideal 1-bit error-feedback loop with noise transfer (1 + z^-2)^order, returned as +-1."""
    feedback = np.polynomial.polynomial.polypow([1.0, 0.0, 1.0], order)[1:]
    error = np.zeros(signal.size + feedback.size)
    output = np.empty(signal.size)
    for n, sample in enumerate(signal):
        # error[n - k] with a negative index reads the zero padding at the end
        quantizer_input = sample + sum(feedback[k - 1] * error[n - k] for k in range(1, feedback.size + 1))
        output[n] = 1.0 if quantizer_input >= 0 else -1.0
        error[n] = output[n] - quantizer_input
    return output


def modulated_tone(length, amplitude, frequency_hz, phase_rad, warm_up=200, order=2):
    """Bitstream of a tone after warm_up clocks, as 0 and 1 bits."""
    stream = bandpass_modulator(tone(length + warm_up, amplitude, frequency_hz, phase_rad), order)
    return (stream[warm_up:] > 0).astype(np.int8)
