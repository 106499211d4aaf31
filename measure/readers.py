"""Readers and writers for the bitstream and I/Q word files."""

from pathlib import Path

import numpy as np

# wrdata prints %e with many digits, so a bit of 1 may come back as 9.99999999e-01.
BIT_TOLERANCE = 1e-6


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty")
    return path, lines


def read_wrdata_bits(path):
    """Bits from an ngspice wrdata file of time and bit, one clock a line."""
    path, lines = read_lines(path)
    bits = np.empty(len(lines), dtype=np.int8)
    last_time = None
    for index, (number, fields) in enumerate(lines):
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected time and bit, got {len(fields)} fields")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number}: not numeric: {' '.join(fields)}") from None
        if not (np.isfinite(time) and np.isfinite(value)):
            raise ValueError(f"{path} line {number}: not finite: {' '.join(fields)}")
        if last_time is not None and time <= last_time:
            raise ValueError(f"{path} line {number}: time {time:g} does not increase")
        last_time = time
        if abs(value) < BIT_TOLERANCE:
            bits[index] = 0
        elif abs(value - 1.0) < BIT_TOLERANCE:
            bits[index] = 1
        else:
            raise ValueError(f"{path} line {number}: bit is {fields[1]}, not 0 or 1")
    return bits


def read_iq_words(path):
    """I and Q words from the replay bench's output, one "i q" pair a line."""
    path, lines = read_lines(path)
    i_words = np.empty(len(lines), dtype=np.int64)
    q_words = np.empty(len(lines), dtype=np.int64)
    for index, (number, fields) in enumerate(lines):
        if len(fields) != 2:
            raise ValueError(f"{path} line {number}: expected i and q, got {len(fields)} fields")
        try:
            i_words[index], q_words[index] = int(fields[0]), int(fields[1])
        except ValueError:
            raise ValueError(f"{path} line {number}: not two integers: {' '.join(fields)}") from None
        for word in fields:
            if not -(2**15) <= int(word) < 2**15:
                raise ValueError(f"{path} line {number}: {word} does not fit 16 bits")
    return i_words, q_words


def write_bit_lines(path, bits):
    """Write bits as one 0 or 1 a line, the format the replay bench reads."""
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{path}: nothing to write")
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{path}: bits must be 0 or 1")
    Path(path).write_text("".join("1\n" if value else "0\n" for value in values))
