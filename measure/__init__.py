"""Spectrum and I/Q measurements of the modulator bitstream."""

from measure.iq import FULL_SCALE_MAGNITUDE, SETTLE_WORDS, iq_dbfs, sinc3_droop_db
from measure.readers import read_iq_words, read_wrdata_bits, write_bit_lines
from measure.spectrum import (
    BANDWIDTH_HZ,
    CENTRE_HZ,
    SAMPLE_RATE_HZ,
    band_bins,
    bits_to_bipolar,
    lobe_bins,
    power_spectrum,
    sndr_db,
    spectrum_dbfs,
    tone_dbfs,
)

__all__ = [
    "BANDWIDTH_HZ",
    "CENTRE_HZ",
    "FULL_SCALE_MAGNITUDE",
    "SAMPLE_RATE_HZ",
    "SETTLE_WORDS",
    "band_bins",
    "bits_to_bipolar",
    "iq_dbfs",
    "lobe_bins",
    "power_spectrum",
    "read_iq_words",
    "read_wrdata_bits",
    "sinc3_droop_db",
    "sndr_db",
    "spectrum_dbfs",
    "tone_dbfs",
    "write_bit_lines",
]
