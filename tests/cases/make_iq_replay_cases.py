#!/usr/bin/env python3
"""Generates iq_replay_fs4_tone.txt, the bitstream that measure/tests/test_replay.py feeds to iq_replay.

The stream is a tone exactly at fs/4 (amplitude 0.5, phase 0.4 rad at the first bit) through an
ideal first-order bandpass quantizer, noise transfer 1 + z^-2, one 0 or 1 a line. Rerun this
script to remake the file.
"""

from pathlib import Path

import numpy as np

AMPLITUDE = 0.5
PHASE_RAD = 0.4
LENGTH = 500


def first_order_bandpass(signal):
    bits = np.empty(signal.size, dtype=np.int8)
    error = np.zeros(signal.size + 2)
    for n, sample in enumerate(signal):
        quantizer_input = sample + error[n - 2]
        output = 1.0 if quantizer_input >= 0 else -1.0
        error[n] = output - quantizer_input
        bits[n] = output > 0
    return bits


def main():
    n = np.arange(LENGTH)
    bits = first_order_bandpass(AMPLITUDE * np.cos(np.pi / 2 * n + PHASE_RAD))
    path = Path(__file__).with_name("iq_replay_fs4_tone.txt")
    path.write_text("".join(f"{bit}\n" for bit in bits))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
