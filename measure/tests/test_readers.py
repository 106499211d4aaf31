import numpy as np
import pytest

from measure import read_iq_words, read_wrdata_bits, write_bit_lines


def wrdata(path, bits):
    path.write_text("".join(f" {n * 5e-8:.15e}  {bit:.15e}\n" for n, bit in enumerate(bits)))
    return path


def test_wrdata_bits(tmp_path):
    path = wrdata(tmp_path / "bits.txt", [1, 0, 0, 1, 0.999999999])
    assert list(read_wrdata_bits(path)) == [1, 0, 0, 1, 1]


def test_iq_words(tmp_path):
    path = tmp_path / "iq.txt"
    path.write_text("3906 -12\n-32768 32767\n")
    i_words, q_words = read_iq_words(path)
    assert list(i_words) == [3906, -32768]
    assert list(q_words) == [-12, 32767]


def test_bit_lines_round_trip(tmp_path):
    path = tmp_path / "replay.txt"
    write_bit_lines(path, np.array([1, 0, 1], dtype=np.int8))
    assert path.read_text() == "1\n0\n1\n"


def test_missing_file_is_named(tmp_path):
    path = tmp_path / "bits.txt"
    with pytest.raises(ValueError, match="bits.txt: cannot read"):
        read_wrdata_bits(path)
    with pytest.raises(ValueError, match="bits.txt: cannot read"):
        read_iq_words(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        ("0.0 1.0\n5e-8\n", "line 2: expected time and bit"),
        ("0.0 1.0\n5e-8 high\n", "line 2: not numeric"),
        ("0.0 1.0\n5e-8 0.5\n", "line 2: bit is 0.5"),
        ("0.0 1.0\n5e-8 1.8\n", "line 2: bit is 1.8"),
        ("0.0 1.0\n5e-8 nan\n", "line 2: not finite"),
        ("1e-7 1.0\n5e-8 0.0\n", "line 2: time"),
        ("0.0 1.0 0.0 1.0\n", "line 1: expected time and bit"),
    ],
)
def test_garbled_wrdata_is_refused(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata_bits(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("3906\n", "line 1: expected i and q"),
        ("3906 12\nx x\n", "line 2: not two integers"),
        ("3906 12.5\n", "line 1: not two integers"),
        ("3906 40000\n", "line 1: 40000 does not fit"),
    ],
)
def test_garbled_words_are_refused(tmp_path, text, message):
    path = tmp_path / "iq.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_iq_words(path)


def test_bad_bits_are_not_written(tmp_path):
    with pytest.raises(ValueError):
        write_bit_lines(tmp_path / "replay.txt", [0, 1, 2])
    with pytest.raises(ValueError):
        write_bit_lines(tmp_path / "replay.txt", [])
