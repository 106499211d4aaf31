import numpy as np
import pytest

from measure import band_bins, bits_to_bipolar, lobe_bins, power_spectrum, sndr_db, tone_dbfs
from measure.tests.signals import modulated_tone, tone

LENGTH = 1024
TONE_HZ = 5.078125e6
BIN_HZ = 20e6 / LENGTH


def test_band_and_lobe_bins_of_the_chain_record():
    assert list(band_bins(LENGTH)) == list(range(251, 262))
    assert list(lobe_bins(LENGTH, TONE_HZ)) == [259, 260, 261]
    assert list(lobe_bins(LENGTH, 5.07e6)) == [258, 259, 260, 261]


def test_full_scale_sine_reads_0_dbfs():
    assert tone_dbfs(tone(LENGTH, 1.0, TONE_HZ, 0.3), TONE_HZ) == pytest.approx(0.0, abs=0.01)


def test_half_scale_sine_off_bin_reads_minus_6_dbfs():
    assert tone_dbfs(tone(LENGTH, 0.5, 5.07e6, 1.1), 5.07e6) == pytest.approx(-6.02, abs=0.05)


def test_white_noise_power_per_bin():
    rng = np.random.default_rng(7)
    _, power = power_spectrum(rng.normal(0.0, 0.1, 65536))

    # White noise of variance 0.01 spreads over 32768 bins, and 0 dBFS is a power of 0.5
    assert np.mean(power[1:-1]) == pytest.approx(0.01 / 32768 / 0.5, rel=0.02)


def test_sndr_of_tone_and_in_band_spur():
    signal = tone(LENGTH, 0.5, TONE_HZ, 0.7) + tone(LENGTH, 0.005, 253 * BIN_HZ, 0.2)

    # DC, a spur just outside the band and one far from it must not count
    signal += 0.1 + tone(LENGTH, 0.05, 247 * BIN_HZ) + tone(LENGTH, 0.3, 300 * BIN_HZ)
    assert sndr_db(signal, TONE_HZ) == pytest.approx(40.0, abs=0.01)
    assert sndr_db(signal) == pytest.approx(40.0, abs=0.01)


def test_sndr_with_white_noise():
    rng = np.random.default_rng(1)
    length = 262144
    signal = tone(length, 0.5, TONE_HZ, 0.2) + rng.normal(0.0, 0.05, length)

    # Noise in 200 kHz is 1/50 of the variance, so SNR = 0.125 / (0.0025 / 50), 33.98 dB
    assert sndr_db(signal, TONE_HZ) == pytest.approx(33.98, abs=0.3)


def test_modulated_tone_level_and_bit_polarity():
    bits = modulated_tone(LENGTH, 0.5, TONE_HZ, 0.3)
    stream = bits_to_bipolar(bits)
    assert tone_dbfs(stream, TONE_HZ) == pytest.approx(-6.02, abs=0.1)

    # Bit 1 is +1, so the stream follows the input tone's phase
    n = np.arange(LENGTH)
    reference = np.exp(-2j * np.pi * TONE_HZ / 20e6 * (n + 200))
    phase = np.angle(np.sum(stream * reference))
    assert phase == pytest.approx(0.3, abs=0.05)


def test_modulated_tone_sndr_is_shaped():
    # A 1024-clock SNDR swings several dB with phase, so only a wide window is a fixed answer here
    stream = bits_to_bipolar(modulated_tone(LENGTH, 0.5, TONE_HZ, 0.3))
    assert 55.0 < sndr_db(stream, TONE_HZ) < 85.0


@pytest.mark.parametrize(
    "values",
    [[], [0, 1] * 8 + [2], [0.0] * 15 + [float("nan")], ["a"] * 20, [[0, 1]] * 20],
)
def test_bad_bits_are_refused(values):
    with pytest.raises(ValueError):
        bits_to_bipolar(values)


def test_tone_outside_band_is_refused():
    with pytest.raises(ValueError, match="outside the band"):
        sndr_db(tone(LENGTH, 0.5, 6e6), 6e6)


def test_short_record_is_refused():
    with pytest.raises(ValueError, match="samples"):
        sndr_db(np.ones(8), TONE_HZ)
