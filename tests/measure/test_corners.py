import math

import pytest

from measure.corners import worst


def test_lower_limit_picks_least_in_both_orders():
    forward = {"tt": 7.2, "slow_hot": 6.1, "slow_cold": 6.4, "fast_cold": 7.9}
    backward = dict(reversed(list(forward.items())))
    assert worst(forward, "min") == ("slow_hot", 6.1)
    assert worst(backward, "min") == ("slow_hot", 6.1)


def test_upper_limit_picks_largest_in_both_orders():
    forward = [("tt", 1.31), ("slow_hot", 1.44), ("fast_cold", 1.27)]
    assert worst(forward, "max") == ("slow_hot", 1.44)
    assert worst(list(reversed(forward)), "max") == ("slow_hot", 1.44)


def test_worst_at_either_end():
    assert worst({"a": -3.0, "b": 2.0}, "min") == ("a", -3.0)
    assert worst({"b": 2.0, "a": -3.0}, "min") == ("a", -3.0)
    assert worst({"a": -3.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst({"b": 2.0, "a": -3.0}, "max") == ("b", 2.0)


def test_tie_returns_first_given():
    assert worst({"tt": 1.0, "slow_hot": 1.0}, "min") == ("tt", 1.0)
    assert worst({"slow_hot": 1.0, "tt": 1.0}, "max") == ("slow_hot", 1.0)


@pytest.mark.parametrize("values, bound", [
    ({}, "min"),
    ({"tt": math.nan, "slow_hot": 1.0}, "min"),
    ({"tt": 1.0}, "lower"),
    ([("tt", 1.0), ("tt", 2.0)], "max"),
    ({"tt": "garbled"}, "max"),
])
def test_bad_input_raises(values, bound):
    with pytest.raises(ValueError):
        worst(values, bound)
