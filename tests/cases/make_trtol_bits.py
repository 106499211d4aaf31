#!/usr/bin/env python3
"""Generates trtol_bits.spice, the DAC bit sources of benches/trtol.sp.

The bits come from an ideal model of the loop (branch gains +3/8, -3/8, ring -1, +1/3, +1/4, the
bit of clock n taken from the resonator2 output of clock n) driven by the chain's input, a -6 dBFS
tone at 5.078125 MHz starting at 37 degrees. Each bit changes in the middle of the ph2 before the
clock that uses it, with 0.2 ns edges. Rerun this script to remake the file.
"""

from pathlib import Path

import numpy as np

SAMPLE_RATE_HZ = 20e6
TONE_HZ = 5.078125e6
AMPLITUDE = 0.25
PHASE_DEG = 37.0
CLOCKS = 110
PERIOD_NS = 50.0
EDGE_NS = 0.2


def ideal_loop_bits(clocks):
    n = np.arange(clocks)
    tone = AMPLITUDE * np.sin(2 * np.pi * TONE_HZ / SAMPLE_RATE_HZ * n + np.deg2rad(PHASE_DEG))
    sum1 = unit1 = sum2 = unit2 = 0.0
    bits = []
    for sample in tone:
        feedback = 0.5 if unit2 >= 0 else -0.5
        bits.append(1 if feedback > 0 else 0)
        sum1, unit1, sum2, unit2 = (
            3 / 8 * sample - 3 / 8 * feedback - unit1,
            sum1,
            unit1 / 3 + feedback / 4 - unit2,
            sum2,
        )
    return bits


def pwl(levels):
    points = ["0 " + levels[0]]
    for clock in range(1, len(levels)):
        if levels[clock] != levels[clock - 1]:
            change = clock * PERIOD_NS - PERIOD_NS / 4
            points.append(f"{change:g}n {levels[clock - 1]} {change + EDGE_NS:g}n {levels[clock]}")
    return "\n+ ".join(points)


def main():
    bits = ideal_loop_bits(CLOCKS)
    high = ["{vddd}" if bit else "0" for bit in bits]
    low = ["0" if bit else "{vddd}" for bit in bits]
    text = (
        "* DAC bits of the ideal loop for the chain's input, written by make_trtol_bits.py\n"
        f"vbit bits 0 pwl({pwl(high)})\n"
        f"vbitb bitbs 0 pwl({pwl(low)})\n"
    )
    Path(__file__).with_name("trtol_bits.spice").write_text(text)


if __name__ == "__main__":
    main()
