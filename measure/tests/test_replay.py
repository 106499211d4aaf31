import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import SETTLE_WORDS, read_iq_words

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "iq_decimator.sv", ROOT / "benches" / "iq_replay.sv"]
CASE = ROOT / "tests" / "cases" / "iq_replay_fs4_tone.txt"

# Amplitude and phase of the case, from tests/cases/make_iq_replay_cases.py
CASE_AMPLITUDE = 0.5
CASE_PHASE_RAD = 0.4


@pytest.fixture(scope="module")
def replay(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    binary = folder / "iq_replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)

    def run(bits_path):
        out_path = folder / (bits_path.stem + ".iq")
        result = subprocess.run(
            ["vvp", "-n", str(binary), f"+bits={bits_path}", f"+out={out_path}"],
            capture_output=True,
            text=True,
        )
        return result, out_path

    return run


def test_fs4_tone_magnitude_and_phase(replay):
    result, out_path = replay(CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    i_words, q_words = read_iq_words(out_path)
    assert i_words.size == len(CASE.read_text().split()) // 25

    # Mixing by cos for I and sin for Q gives I + jQ = 7812.5 A exp(-j phase)
    i_mean = np.mean(i_words[SETTLE_WORDS:])
    q_mean = np.mean(q_words[SETTLE_WORDS:])
    assert i_mean == pytest.approx(7812.5 * CASE_AMPLITUDE * np.cos(CASE_PHASE_RAD), abs=25)
    assert q_mean == pytest.approx(-7812.5 * CASE_AMPLITUDE * np.sin(CASE_PHASE_RAD), abs=25)
    magnitude = np.mean(np.abs(i_words + 1j * q_words)[SETTLE_WORDS:])
    assert magnitude == pytest.approx(7812.5 * CASE_AMPLITUDE, rel=0.01)


def test_square_wave_at_fs4_gives_exact_words(replay, tmp_path):
    # Bits 1, 1, 0, 0 mix to +1 on every other clock in both paths, so each settled word is 25^3 / 2
    bits_path = tmp_path / "square.txt"
    bits_path.write_text("1\n1\n0\n0\n" * 50)
    result, out_path = replay(bits_path)
    assert result.returncode == 0, result.stdout + result.stderr
    i_words, q_words = read_iq_words(out_path)
    assert i_words.size == 8
    assert set(i_words[2:]) <= {7812, 7813}
    assert set(q_words[2:]) <= {7812, 7813}


@pytest.mark.parametrize("text", ["0\n1\n2\n", "0\n1\n\n1\n", "0\n1 1\n", "0\nx\n", ""])
def test_garbled_bits_stop_the_replay(replay, tmp_path, text):
    bits_path = tmp_path / "bad.txt"
    bits_path.write_text(text)
    result, _ = replay(bits_path)
    assert result.returncode != 0
    assert "iq_replay" in result.stdout + result.stderr


def test_missing_bits_file_stops_the_replay(replay, tmp_path):
    result, _ = replay(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stdout + result.stderr
