# ==============================================================================
# test_worst.py  Worst pick over corners and samples
# ==============================================================================
import math

import pytest

from tools.worst import WorstError, worst

CORNERS = {"tt": 64.0, "ss_cold": 61.5, "ss_hot": 58.2, "ff_cold": 66.0, "ff_hot": 63.1}


def test_min_bound_picks_least():
    assert worst(CORNERS, "min") == (58.2, "ss_hot")


def test_max_bound_picks_greatest():
    assert worst(CORNERS, "max") == (66.0, "ff_cold")


@pytest.mark.parametrize("order", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_pick_does_not_depend_on_order(order):
    assert worst(order, "min") == (1.0, "a")
    assert worst(order, "max") == (2.0, "b")


def test_first_of_equal_values():
    assert worst([("sample 3", 5.0), ("sample 7", 5.0)], "max") == (5.0, "sample 3")


def test_nan_is_an_error():
    with pytest.raises(WorstError, match="value at ss_hot is NaN"):
        worst({**CORNERS, "ss_hot": math.nan}, "min")


def test_nan_is_never_picked_even_for_max():
    with pytest.raises(WorstError, match="NaN"):
        worst([("a", 1.0), ("b", math.nan)], "max")


def test_empty_is_an_error():
    with pytest.raises(WorstError, match="no values"):
        worst({}, "min")


def test_unknown_sense():
    with pytest.raises(WorstError, match="sense 'low' unknown"):
        worst(CORNERS, "low")


def test_text_value_is_an_error():
    with pytest.raises(WorstError, match="not a number"):
        worst({"tt": "64"}, "min")
