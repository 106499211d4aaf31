import numpy as np
import pytest

from measure import FULL_SCALE_MAGNITUDE, SETTLE_WORDS, iq_dbfs, sinc3_droop_db


def rotating_words(count, magnitude, step_rad=0.6):
    angle = step_rad * np.arange(count)
    return np.round(magnitude * np.cos(angle)), np.round(magnitude * np.sin(angle))


def test_full_scale_magnitude():
    assert FULL_SCALE_MAGNITUDE == 7812.5


def test_half_scale_words_read_minus_6_dbfs():
    i_words, q_words = rotating_words(40, 7812.5 / 2)
    assert iq_dbfs(i_words, q_words) == pytest.approx(-6.02, abs=0.01)


def test_both_paths_count():
    # All of the level sits in Q here, so a reading of I alone would give no level at all
    q_words = np.full(40, 3906.0)
    assert iq_dbfs(np.zeros(40), q_words) == pytest.approx(-6.02, abs=0.01)
    assert iq_dbfs(q_words, np.zeros(40)) == pytest.approx(-6.02, abs=0.01)


def test_filling_words_are_dropped():
    i_words, q_words = rotating_words(40, 7812.5 / 2)
    i_words[:SETTLE_WORDS] = 0
    q_words[:SETTLE_WORDS] = 0
    assert iq_dbfs(i_words, q_words) == pytest.approx(-6.02, abs=0.01)


def test_droop_at_chain_tone():
    assert sinc3_droop_db(78.125e3) == pytest.approx(-0.41, abs=0.005)
    assert sinc3_droop_db(0.0) == 0.0


@pytest.mark.parametrize(
    "i_words, q_words, message",
    [
        ([1000] * 10, [1000] * 9, "9 Q words"),
        ([1000] * SETTLE_WORDS, [1000] * SETTLE_WORDS, "need more"),
        ([0] * 10, [0] * 10, "zero"),
        ([1000] * 9 + [float("nan")], [1000] * 10, "NaN"),
        ([1000] * 9 + [40000], [1000] * 10, "16-bit"),
        (["x"] * 10, [1000] * 10, "not numeric"),
    ],
)
def test_bad_words_are_refused(i_words, q_words, message):
    with pytest.raises(ValueError, match=message):
        iq_dbfs(i_words, q_words)
