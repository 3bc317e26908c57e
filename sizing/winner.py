"""Winner choice from re-simulated candidates."""

import math


def worst(candidate, limit):
    """Worst value of a limit's figure over its corners: the least for a min
    limit, the greatest for a max limit. Missing or non-finite is None."""
    values = []
    for corner in limit["corners"]:
        value = candidate["figures"].get(corner, {}).get(limit["figure"])
        if value is None or not math.isfinite(value):
            return None
        values.append(value)
    return min(values) if "min" in limit else max(values)


def shortfall(candidate, limit):
    """Violation of one limit divided by the limit's size, infinite when a
    figure is missing."""
    value = worst(candidate, limit)
    if value is None:
        return math.inf
    bound = limit["min"] if "min" in limit else limit["max"]
    short = bound - value if "min" in limit else value - bound
    return max(short, 0.0) / (abs(bound) or 1.0)


def rank(candidates, limits):
    """Feasible candidates first by least cost, then infeasible ones by least
    total violation. Ties fall to the candidate name, so the input order
    never matters. Each candidate is a dict with 'name', 'cost' and 'figures'
    (corner -> figure -> value); each limit has 'name', 'figure', 'corners'
    and 'min' or 'max'."""
    rows = []
    for candidate in candidates:
        shortfalls = {limit["name"]: shortfall(candidate, limit) for limit in limits}
        total = sum(shortfalls.values())
        cost = candidate["cost"]
        if cost is None or not math.isfinite(cost):
            total, cost = math.inf, math.inf
        rows.append({"name": candidate["name"], "cost": cost, "violation": total,
                     "feasible": total == 0.0, "shortfalls": shortfalls,
                     "worst": {limit["name"]: worst(candidate, limit) for limit in limits}})
    return sorted(rows, key=lambda row: (not row["feasible"],
                                         row["cost"] if row["feasible"] else row["violation"],
                                         row["name"]))


def choose(candidates, limits):
    """The first of the ranking. Raises when no candidate has every figure."""
    if not candidates:
        raise ValueError("no candidates to choose from")
    ranking = rank(candidates, limits)
    if math.isinf(ranking[0]["violation"]):
        raise ValueError("no candidate has every figure at every corner")
    return ranking[0], ranking
