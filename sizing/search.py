"""Metamodel search."""

import numpy as np
from scipy.optimize import differential_evolution

# An infeasible point scores PENALTY plus its violation, so every feasible
# point ranks ahead of it. Costs must therefore stay below PENALTY.
PENALTY = 1e6


class SearchError(RuntimeError):
    pass


def violation(rules, points):
    """Sum over rules of the shortfall past limit and margin, each divided by
    the limit's size. A rule is a dict with 'predict' (points -> values),
    'min' or 'max', and 'margin' in the figure's units."""
    total = np.zeros(len(points))
    for rule in rules:
        predicted = np.asarray(rule["predict"](points), dtype=float)
        margin = rule.get("margin", 0.0)
        if "min" in rule:
            limit = rule["min"]
            short = limit + margin - predicted
        else:
            limit = rule["max"]
            short = predicted - (limit - margin)
        total += np.clip(short, 0.0, None) / (abs(limit) or 1.0)
    return total


def search(cost, rules, dimensions, seed=0, maxiter=200, popsize=15, keep=5, spacing=0.1):
    """Minimise cost(points) over [0, 1]^dimensions subject to the rules with
    differential evolution. Its tolerances are zero, so it stops on the count
    of maxiter generations. Returns up to keep candidates, best first, from
    every point evaluated, each at least spacing from the others on some axis."""
    history = []

    def energy(columns):
        points = np.atleast_2d(columns.T)
        values = np.asarray(cost(points), dtype=float)
        if np.any(values >= PENALTY) or not np.all(np.isfinite(values)):
            raise SearchError(f"cost must be finite and below {PENALTY:g}")
        short = violation(rules, points)
        if not np.all(np.isfinite(short)):
            raise SearchError("a rule predicted NaN or infinity")
        scores = np.where(short > 0, PENALTY + short, values)
        history.append((points.copy(), values, short, scores))
        return scores

    differential_evolution(energy, [(0.0, 1.0)] * dimensions, seed=seed, maxiter=maxiter,
                           popsize=popsize, tol=0.0, atol=0.0, polish=False,
                           init="latinhypercube", vectorized=True, updating="deferred")

    # keep the best points that lie at least spacing apart on some axis
    points = np.vstack([entry[0] for entry in history])
    values = np.concatenate([entry[1] for entry in history])
    short = np.concatenate([entry[2] for entry in history])
    scores = np.concatenate([entry[3] for entry in history])
    candidates = []
    for index in np.lexsort((np.arange(len(scores)), scores)):
        if all(np.max(np.abs(points[index] - other["point"])) >= spacing for other in candidates):
            candidates.append({"point": points[index], "cost": float(values[index]),
                               "violation": float(short[index]), "feasible": bool(short[index] == 0)})
            if len(candidates) == keep:
                break
    return candidates
