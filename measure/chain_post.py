#!/usr/bin/env python3
"""Measures the chain bench's bitstream and replays it through the I/Q decimator."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import (  # noqa: E402
    bits_to_bipolar,
    iq_dbfs,
    read_iq_words,
    read_wrdata_bits,
    sndr_db,
    spectrum_dbfs,
    write_bit_lines,
)

RECORD_CLOCKS = 1024
TONE_HZ = 5.078125e6

SOURCES = [ROOT / "rtl" / "iq_decimator.sv", ROOT / "benches" / "iq_replay.sv"]


class ChainError(Exception):
    pass


def run(command, folder, log_name):
    log_path = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ChainError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"{command[0]} ran past 600 s") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ChainError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def replay(bits, folder):
    for source in SOURCES:
        if not source.is_file():
            raise ChainError(f"{source} is missing")
    write_bit_lines(folder / "replay_bits.txt", bits)
    (folder / "iq_words.txt").unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", "iq_replay.vvp", *map(str, SOURCES)], folder, "iverilog.log")
    run(["vvp", "-n", "iq_replay.vvp", "+bits=replay_bits.txt", "+out=iq_words.txt"], folder, "vvp.log")
    return read_iq_words(folder / "iq_words.txt")


def write_spectrum(signal, path):
    frequencies, levels = spectrum_dbfs(signal)
    rows = "".join(f"{frequency:.1f},{level:.2f}\n" for frequency, level in zip(frequencies, levels))
    path.write_text("frequency_hz,dbfs\n" + rows)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ChainError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise ChainError(f"SIGNOFF_DIR {folder} is not a folder")

    bits = read_wrdata_bits(folder / "bits.txt")
    if bits.size != RECORD_CLOCKS:
        raise ChainError(f"{folder / 'bits.txt'}: {bits.size} clocks, expected {RECORD_CLOCKS}")

    signal = bits_to_bipolar(bits)
    sndr = sndr_db(signal, tone_hz=TONE_HZ)
    write_spectrum(signal, folder / "spectrum.csv")

    i_words, q_words = replay(bits, folder)
    level = iq_dbfs(i_words, q_words)

    print(f"sndr_db = {sndr:.2f}")
    print(f"iq_dbfs = {level:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ChainError, ValueError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
