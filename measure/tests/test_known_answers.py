import numpy as np
import pytest

from measure import band_bins, iq_dbfs, sndr_db
from measure.spectrum import hann
from measure.tests.signals import tone

LENGTH = 1024
BIN_HZ = 20e6 / LENGTH


def test_hann_is_periodic():
    # A symmetric window (length - 1 in the denominator) would put 0 at both ends
    assert hann(8) == pytest.approx([0.0, 0.1464466, 0.5, 0.8535534, 1.0, 0.8535534, 0.5, 0.1464466])


def test_on_bin_tone_has_no_leakage():
    # Periodic Hann leaves an on-bin tone in exactly three bins, so nothing reaches the noise bins;
    # a symmetric window leaks and reads near 71 dB here
    signal = tone(LENGTH, 0.5, 260 * BIN_HZ, 0.4)
    assert sndr_db(signal, 260 * BIN_HZ) > 150.0


def test_iq_level_is_the_mean_magnitude():
    # Magnitudes 1000 and 3000 in turn after the three dropped words: the mean is 2000, the RMS 2236
    words = 33
    i_words = np.where(np.arange(words) % 2 == 0, 1000.0, 3000.0)
    q_words = np.zeros(words)
    assert iq_dbfs(i_words, q_words) == pytest.approx(20.0 * np.log10(2000.0 / 7812.5), abs=1e-9)
    assert iq_dbfs(q_words, i_words) == pytest.approx(20.0 * np.log10(2000.0 / 7812.5), abs=1e-9)


def test_band_edge_bins_are_inside():
    # 200 kHz around 5 MHz on a 1000-sample record: bins of 20 kHz, edges exactly on bins 245 and 255
    assert list(band_bins(1000)) == list(range(245, 256))


def test_band_edges_count_in_the_noise():
    # Two small tones on the edge bins: Hann keeps 2/3 of each on its own bin and 1/6 on each
    # neighbour, so 5/6 of each lies in band (51.76 dB); an exclusive edge would keep 1/6 (58.75 dB)
    length = 1000
    signal = tone(length, 0.5, 250 * 20e3) + tone(length, 1e-3, 245 * 20e3) + tone(length, 1e-3, 255 * 20e3)
    expected = 10.0 * np.log10((0.5**2 / 2) / (2 * 5 / 6 * 1e-3**2 / 2))
    assert sndr_db(signal, 250 * 20e3) == pytest.approx(expected, abs=0.01)
