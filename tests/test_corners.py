import math

import pytest

from mesrx.corners import worst

GAIN_DB = {"tt": 17.2, "slow_hot": 15.9, "fast_cold": 19.1}


@pytest.mark.parametrize("order", [1, -1])
def test_both_orders(order):
    values = dict(list(GAIN_DB.items())[::order])
    assert worst(values, "min") == ("slow_hot", 15.9)
    assert worst(values, "max") == ("fast_cold", 19.1)


@pytest.mark.parametrize("order", [1, -1])
def test_two_corners(order):
    values = dict(list({"slow_cold": 1.43, "fast_cold": 1.47}.items())[::order])
    assert worst(values, "max") == ("fast_cold", 1.47)
    assert worst(values, "min") == ("slow_cold", 1.43)


def test_tie_goes_by_name():
    assert worst({"tt": 1.0, "fast_hot": 1.0}, "min") == ("fast_hot", 1.0)
    assert worst({"fast_hot": 1.0, "tt": 1.0}, "min") == ("fast_hot", 1.0)


@pytest.mark.parametrize(
    "values, sense, message",
    [
        ({}, "min", "no corners"),
        ({"tt": math.nan, "slow_hot": 15.9}, "min", "corner tt"),
        ({"tt": math.inf}, "max", "corner tt"),
        (GAIN_DB, "worst", "sense"),
    ],
)
def test_errors(values, sense, message):
    with pytest.raises(ValueError, match=message):
        worst(values, sense)
