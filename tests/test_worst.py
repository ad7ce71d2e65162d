import math

import pytest

from measure import MeasureError
from measure.worst import pick_worst


@pytest.mark.parametrize(
    "sense, expected",
    [("min", (-3.0, "b")), ("max", (2.0, "a"))],
)
def test_order_does_not_matter(sense, expected):
    forward = [("a", 2.0), ("b", -3.0)]
    assert pick_worst(forward, sense) == expected
    assert pick_worst(list(reversed(forward)), sense) == expected
    assert pick_worst(dict(reversed(forward)), sense) == expected


def test_close_values_in_both_orders():
    pair = [("low", 1.0), ("high", 1.0 + 1e-12)]
    for candidates in (pair, pair[::-1]):
        assert pick_worst(candidates, "min") == (1.0, "low")
        assert pick_worst(candidates, "max") == (1.0 + 1e-12, "high")


def test_equal_values_settle_on_label():
    assert pick_worst([("s2", 5.0), ("s1", 5.0)], "max") == (5.0, "s1")
    assert pick_worst([("s1", 5.0), ("s2", 5.0)], "max") == (5.0, "s1")


def test_infinity_is_a_value():
    assert pick_worst([("unilateral", math.inf), ("finite", 40.0)], "min") == (40.0, "finite")


@pytest.mark.parametrize("candidates", [[], {}, [("a", 1.0), ("b", math.nan)], [("a", math.nan)]])
def test_refuses_empty_or_nan(candidates):
    with pytest.raises(MeasureError):
        pick_worst(candidates, "min")


def test_refuses_unknown_sense():
    with pytest.raises(MeasureError):
        pick_worst([("a", 1.0)], "worst")
