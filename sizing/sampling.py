"""Adaptive and Latin hypercube sampling."""

import math

import numpy as np

from .gp import GaussianProcess
from .lhs import latin_hypercube


def adaptive(simulate, thresholds, dimensions, **options):
    """Uncertainty sampling until every output's CV error meets its threshold."""
    return _sample("adaptive", simulate, thresholds, dimensions, **options)


def latin(simulate, thresholds, dimensions, **options):
    """The same loop with each batch drawn as a fresh Latin hypercube."""
    return _sample("lhs", simulate, thresholds, dimensions, **options)


def _sample(scheme, simulate, thresholds, dimensions, initial=None, batch=8, cap=300,
            seed=0, pool=2000, folds=5, log=print):
    """simulate(points) takes an (m, dimensions) array on [0, 1] and returns m
    entries, each a dict of output values or, for a failed point, anything
    else (the error). Returns the record and the fitted models."""
    names = list(thresholds)
    initial = initial or 4 * dimensions + 4
    points = np.empty((0, dimensions))
    values = {name: [] for name in names}
    state = {"simulated": 0, "failed": 0, "failures": []}

    def run(batch_points):
        results = simulate(batch_points)
        if len(results) != len(batch_points):
            raise RuntimeError(f"simulate returned {len(results)} results for {len(batch_points)} points")
        good = []
        for point, result in zip(batch_points, results):
            state["simulated"] += 1
            problem = _problem(result, names)
            if problem:
                state["failed"] += 1
                state["failures"].append({"point": point.tolist(), "error": problem})
                log(f"  sample {state['simulated']} failed: {problem}")
                continue
            good.append(point)
            for name in names:
                values[name].append(float(result[name]))
        return np.array(good).reshape(-1, dimensions)

    def fit(previous):
        count = len(points)
        if count < max(3, folds):
            raise RuntimeError(f"only {count} good samples of {state['simulated']}, too few to fit")
        return {name: GaussianProcess(points, values[name], low=0.0, high=1.0, folds=folds, seed=seed,
                                      start=None if previous is None else previous[name].theta)
                for name in names}

    def note(round_number, models):
        errors = {name: models[name].cv_rmse() for name in names}
        rounds.append({"round": round_number, "samples": state["simulated"], "good": len(points),
                       "failed": state["failed"], "errors": errors})
        above = [name for name in names if errors[name] > thresholds[name]]
        worst = max(names, key=lambda name: errors[name] / thresholds[name])
        log(f"{scheme} round {round_number}: {state['simulated']} samples ({state['failed']} failed),"
            f" {len(above)} of {len(names)} outputs above threshold, worst {worst}"
            f" {errors[worst]:.4g} against {thresholds[worst]:.4g}")
        return above

    # simulate the start design
    rounds = []
    log(f"{scheme}: Latin hypercube start of {min(initial, cap)} points in {dimensions} dimensions")
    points = run(latin_hypercube(min(initial, cap), dimensions, seed))
    models = fit(None)
    above = note(0, models)

    # add batches until every output meets its threshold or the cap is reached
    round_number = 0
    while above and state["simulated"] < cap:
        round_number += 1
        count = min(batch, cap - state["simulated"])
        generator = np.random.default_rng([seed, round_number])
        # let only the outputs above their threshold propose points
        if scheme == "adaptive":
            chosen = _most_uncertain({name: models[name] for name in above}, thresholds, count,
                                     generator.random((pool, dimensions)))
        else:
            chosen = latin_hypercube(count, dimensions, [seed, round_number])
        points = np.vstack([points, run(chosen)])
        models = fit(models)
        above = note(round_number, models)

    record = {"scheme": scheme, "samples": state["simulated"], "failed": state["failed"],
              "met": not above, "thresholds": dict(thresholds), "rounds": rounds,
              "failures": state["failures"],
              "data": {"points": points.tolist(), "values": values}}
    return record, models


def _problem(result, names):
    if not isinstance(result, dict):
        return str(result) or type(result).__name__
    for name in names:
        if name not in result:
            return f"no value for {name}"
        if not math.isfinite(result[name]):
            return f"{name} is {result[name]}"
    return None


def _most_uncertain(models, thresholds, count, candidates):
    """Pick count candidates of largest variance over threshold squared, the
    worst output governing. Each pick is added to every model at its predicted
    mean before the next, so the batch spreads out."""
    chosen = []
    for _ in range(count):
        score = np.zeros(len(candidates))
        for name, model in models.items():
            score = np.maximum(score, model.predict(candidates)[1] / thresholds[name] ** 2)
        best = int(np.argmax(score))
        chosen.append(candidates[best])
        models = {name: model.condition(candidates[best]) for name, model in models.items()}
        candidates = np.delete(candidates, best, axis=0)
    return np.array(chosen)
