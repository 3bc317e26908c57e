"""Metamodel search tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import search  # noqa: E402


def rosenbrock(points):
    # minimum 0 at (0.6, 0.36) on the unit square
    x, y = points[:, 0], points[:, 1]
    return (0.6 - x) ** 2 + 10.0 * (y - x ** 2) ** 2


def test_finds_known_unconstrained_minimum():
    found = search.search(rosenbrock, [], 2, seed=3, maxiter=150)
    best = found[0]
    print(f"best point {best['point']}, cost {best['cost']:.2e}")
    assert np.allclose(best["point"], [0.6, 0.36], atol=0.01)
    assert best["cost"] < 1e-4


@pytest.mark.parametrize("margin", [0.0, 0.11])
def test_finds_known_constrained_minimum_with_margin(margin):
    # least x + y with x y >= 0.25 + margin lies at x = y = sqrt(0.25 + margin)
    rules = [{"name": "product", "predict": lambda points: points[:, 0] * points[:, 1], "min": 0.25,
              "margin": margin}]
    found = search.search(lambda points: points[:, 0] + points[:, 1], rules, 2, seed=1, maxiter=200)
    expected = np.sqrt(0.25 + margin)
    best = found[0]
    print(f"margin {margin}: best {best['point']}, expected {expected:.4f} on both axes, cost {best['cost']:.4f}")
    assert best["feasible"]
    assert np.allclose(best["point"], [expected, expected], atol=0.02)
    assert best["cost"] == pytest.approx(2 * expected, abs=1e-3)


def test_max_rule_and_infeasible_ranking():
    # the cost falls toward x = 1 but x <= 0.3 - 0.05 is required
    rules = [{"name": "x", "predict": lambda points: points[:, 0], "max": 0.3, "margin": 0.05}]
    found = search.search(lambda points: 1.0 - points[:, 0] + 0.1 * points[:, 1], rules, 2, seed=2, maxiter=100)
    print("best", found[0])
    assert found[0]["feasible"]
    assert found[0]["point"][0] == pytest.approx(0.25, abs=0.005)
    assert found[0]["point"][1] == pytest.approx(0.0, abs=0.01)


def test_candidates_are_distinct_best_first_and_repeatable():
    found = search.search(rosenbrock, [], 2, seed=5, maxiter=60, keep=4, spacing=0.1)
    again = search.search(rosenbrock, [], 2, seed=5, maxiter=60, keep=4, spacing=0.1)
    points = np.array([c["point"] for c in found])
    gaps = [np.max(np.abs(points[i] - points[j])) for i in range(4) for j in range(i)]
    print("costs", [round(c["cost"], 5) for c in found], "closest pair", round(min(gaps), 3))
    assert len(found) == 4
    assert min(gaps) >= 0.1
    assert [c["cost"] for c in found] == sorted(c["cost"] for c in found)
    assert np.array_equal(points, np.array([c["point"] for c in again]))


def test_violation_is_normalised_by_the_limit():
    rules = [{"predict": lambda points: points[:, 0], "min": 200.0, "margin": 10.0},
             {"predict": lambda points: points[:, 1], "max": 8.0}]
    total = search.violation(rules, np.array([[190.0, 9.0], [300.0, 1.0]]))
    print("violations", total)
    assert total == pytest.approx([20.0 / 200.0 + 1.0 / 8.0, 0.0])


def test_cost_above_penalty_is_refused():
    with pytest.raises(search.SearchError, match="below"):
        search.search(lambda points: np.full(len(points), 2e6), [], 2, seed=1, maxiter=2)


def test_nan_prediction_is_refused():
    rules = [{"predict": lambda points: np.full(len(points), np.nan), "min": 1.0}]
    with pytest.raises(search.SearchError, match="NaN"):
        search.search(lambda points: points[:, 0], rules, 2, seed=1, maxiter=2)
