"""Winner choice tests."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import winner  # noqa: E402

LIMITS = [
    {"name": "ugf_fast", "figure": "fast_ugf_khz", "corners": ["tt", "ss_hot"], "min": 800.0},
    {"name": "idd_fast", "figure": "fast_idd_ua", "corners": ["tt"], "max": 40.0},
]


def candidate(name, ugf_tt, ugf_hot, idd, hot_first=False):
    corners = {"tt": {"fast_ugf_khz": ugf_tt, "fast_idd_ua": idd}, "ss_hot": {"fast_ugf_khz": ugf_hot}}
    if hot_first:
        corners = dict(reversed(list(corners.items())))
    return {"name": name, "cost": idd / 40.0, "figures": corners}


@pytest.mark.parametrize("hot_first", [False, True])
@pytest.mark.parametrize("swap", [False, True])
def test_feasible_least_cost_wins_in_either_order(swap, hot_first):
    cheap = candidate("cheap", 1000.0, 850.0, 30.0, hot_first)
    costly = candidate("costly", 1200.0, 1000.0, 36.0, hot_first)
    pair = [costly, cheap] if swap else [cheap, costly]
    best, ranking = winner.choose(pair, LIMITS)
    print("ranking", [(row["name"], row["cost"], row["worst"]) for row in ranking])
    assert best["name"] == "cheap"
    assert best["worst"]["ugf_fast"] == 850.0


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("hot_first", [False, True])
def test_worst_corner_decides_in_either_position(swap, hot_first):
    # the cheaper one misses at ss_hot only, so the costlier one wins
    cheap = candidate("cheap", 1100.0, 790.0, 30.0, hot_first)
    costly = candidate("costly", 900.0, 820.0, 38.0, hot_first)
    pair = [costly, cheap] if swap else [cheap, costly]
    best, ranking = winner.choose(pair, LIMITS)
    rows = {row["name"]: row for row in ranking}
    print({name: (row["worst"], row["violation"]) for name, row in rows.items()})
    assert best["name"] == "costly"
    assert rows["cheap"]["worst"]["ugf_fast"] == 790.0
    assert rows["cheap"]["violation"] == pytest.approx(10.0 / 800.0)


@pytest.mark.parametrize("swap", [False, True])
def test_least_violation_wins_among_infeasible(swap):
    # both miss; the one that misses by less wins, whatever its cost
    near = candidate("near", 790.0, 795.0, 39.0)
    far = candidate("far", 700.0, 900.0, 20.0)
    max_miss = candidate("max_miss", 900.0, 900.0, 41.0)
    order = [far, max_miss, near] if swap else [near, max_miss, far]
    best, ranking = winner.choose(order, LIMITS)
    print([(row["name"], round(row["violation"], 4)) for row in ranking])
    assert best["name"] == "near"
    assert [row["name"] for row in ranking] == ["near", "max_miss", "far"]
    assert ranking[1]["violation"] == pytest.approx(1.0 / 40.0)
    assert not best["feasible"]


def test_max_limit_takes_the_largest_value():
    limits = [{"name": "idd", "figure": "idd", "corners": ["tt", "ff_hot"], "max": 40.0}]
    for order in (("tt", "ff_hot"), ("ff_hot", "tt")):
        values = {"tt": {"idd": 30.0}, "ff_hot": {"idd": 50.0}}
        entry = {"name": "a", "cost": 1.0, "figures": {corner: values[corner] for corner in order}}
        assert winner.worst(entry, limits[0]) == 50.0
        assert winner.shortfall(entry, limits[0]) == pytest.approx(0.25)


def test_missing_figure_ranks_last_and_ties_fall_to_name():
    whole = candidate("b_whole", 900.0, 900.0, 30.0)
    twin = candidate("a_twin", 900.0, 900.0, 30.0)
    broken = candidate("0_broken", 900.0, 900.0, 30.0)
    del broken["figures"]["ss_hot"]
    for order in ([whole, twin, broken], [broken, twin, whole]):
        best, ranking = winner.choose(order, LIMITS)
        assert [row["name"] for row in ranking] == ["a_twin", "b_whole", "0_broken"]
        assert math.isinf(ranking[-1]["violation"])
    with pytest.raises(ValueError, match="every figure"):
        winner.choose([broken], LIMITS)
