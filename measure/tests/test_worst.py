import pytest

from measure import worst


@pytest.mark.parametrize("values", [[58.5, 61.0], [61.0, 58.5], [61.0, 58.5, 70.0]])
def test_lowest_when_higher_is_better(values):
    assert worst(values) == 58.5


@pytest.mark.parametrize("values", [[0.4, 1.2], [1.2, 0.4], [0.4, 1.2, -3.0]])
def test_highest_when_lower_is_better(values):
    assert worst(values, higher_is_better=False) == 1.2


def test_negative_values():
    assert worst([-7.0, -5.0]) == -7.0
    assert worst([-5.0, -7.0]) == -7.0


@pytest.mark.parametrize("values, message", [([], "no values"), ([58.0, float("nan")], "NaN"), (["high"], "not numeric")])
def test_bad_values_are_refused(values, message):
    with pytest.raises(ValueError, match=message):
        worst(values, name="sndr_db")
