"""Level of the decimated I/Q words."""

import numpy as np

from measure.spectrum import as_signal

DECIMATION = 25

# |I + jQ| of a 0 dBFS tone exactly at fs/4. The mixer keeps half the tone's amplitude.
FULL_SCALE_MAGNITUDE = DECIMATION**3 / 2.0

# Words 0 and 1 still hold the sinc-cubed filter's fill after reset. A third is dropped for margin.
SETTLE_WORDS = 3

WORD_MINIMUM = -(2**15)
WORD_MAXIMUM = 2**15 - 1


def iq_dbfs(i_words, q_words, settle_words=SETTLE_WORDS):
    """20 log10(mean |I + jQ| / 7812.5) over the words after the filter has filled."""
    paths = []
    for name, words in (("I", i_words), ("Q", q_words)):
        values = as_signal(words, f"{name} words", minimum=0)
        if np.any(values < WORD_MINIMUM) or np.any(values > WORD_MAXIMUM):
            raise ValueError(f"{name} words: outside the 16-bit range")
        paths.append(values)
    i_values, q_values = paths

    if i_values.size != q_values.size:
        raise ValueError(f"{i_values.size} I words but {q_values.size} Q words")
    if i_values.size <= settle_words:
        raise ValueError(f"{i_values.size} I/Q words, need more than the {settle_words} dropped while the filter fills")

    magnitude = np.abs(i_values[settle_words:] + 1j * q_values[settle_words:])
    mean_magnitude = np.mean(magnitude)
    if mean_magnitude == 0:
        raise ValueError("every I/Q word after the filter fills is zero")
    return 20.0 * np.log10(mean_magnitude / FULL_SCALE_MAGNITUDE)


def sinc3_droop_db(offset_hz, sample_rate_hz=20e6, decimation=DECIMATION):
    """Gain of the sinc-cubed filter at offset_hz from fs/4, relative to its DC gain."""
    x = np.pi * offset_hz / sample_rate_hz
    if x == 0:
        return 0.0
    return 60.0 * np.log10(abs(np.sin(decimation * x) / (decimation * np.sin(x))))
