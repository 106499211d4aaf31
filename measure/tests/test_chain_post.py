import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sinc3_droop_db
from measure.tests.signals import modulated_tone

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "measure" / "chain_post.py"
TONE_HZ = 5.078125e6


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def write_bits(path, bits):
    path.write_text("".join(f" {n * 5e-8:.15e}  {bit:.15e}\n" for n, bit in enumerate(bits)))


def figures(stdout):
    lines = stdout.strip().splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["sndr_db", "iq_dbfs"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_minus_6_dbfs_tone(tmp_path):
    write_bits(tmp_path / "bits.txt", modulated_tone(1024, 0.5, TONE_HZ, 0.3))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # The level carries the sinc-cubed droop of 0.41 dB at 78.125 kHz from fs/4
    assert values["iq_dbfs"] == pytest.approx(-6.02 + sinc3_droop_db(78.125e3), abs=0.15)
    assert 55.0 < values["sndr_db"] < 85.0

    spectrum = np.loadtxt(tmp_path / "spectrum.csv", delimiter=",", skiprows=1)
    assert spectrum.shape == (513, 2)
    assert spectrum[260, 0] == pytest.approx(TONE_HZ)
    assert spectrum[260, 1] == pytest.approx(-6.02, abs=0.1)


def test_missing_bits_fail(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "bits.txt: cannot read" in result.stderr
    assert result.stdout == ""


def test_short_record_fails(tmp_path):
    write_bits(tmp_path / "bits.txt", modulated_tone(1000, 0.5, TONE_HZ, 0.3))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "1000 clocks, expected 1024" in result.stderr


def test_garbled_bits_fail(tmp_path):
    (tmp_path / "bits.txt").write_text("0 1\n5e-8 garbage\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 2" in result.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
