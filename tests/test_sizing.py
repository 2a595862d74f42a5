# ------------------------------------------------------------------
# test_sizing.py  stage sizing rules against hand-computed sizes
# ------------------------------------------------------------------
import math

import pytest

from prelay import sizing


def test_geometric_three_stages():
    assert sizing.geometric(2, 3, 3) == [2, 6, 18]
    assert sizing.sizes({"rule": "geometric", "first": 1, "count": 3}) == pytest.approx(
        [1.0, 2.718281828, 7.389056099])


def test_zhou_three_stages():
    # S_i = first * a^i * (1 + epsilon)^(i(i+1)/2): 1, 2 * 1.1, 4 * 1.1^3
    assert sizing.zhou(1, 2, 0.1, 3) == pytest.approx([1.0, 2.2, 5.324])
    assert sizing.sizes({"rule": "zhou", "first": 0.5, "a": 3, "epsilon": 0.2, "count": 3}) == \
        pytest.approx([0.5, 1.8, 7.776])


def test_zhou_without_epsilon_is_geometric():
    assert sizing.zhou(1, 2.5, 0, 4) == pytest.approx(sizing.geometric(1, 2.5, 4))


def test_ideal_stage_count():
    assert sizing.ideal_count(math.e ** 3 * 2e-15, 2e-15) == pytest.approx(3.0)
    assert sizing.ideal_count(100e-15, 2e-15) == pytest.approx(3.912, abs=1e-3)
