"""Sizing flow: sampling, search, re-simulation and winner."""

import itertools
import json
import math
import re
from pathlib import Path

import numpy as np

from . import corners, extract, netedit, ngspice, raw, sampling, search, space, winner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "decks" / "putrail_sizing.spice"
RECORDS = ROOT / "sizing" / "records"
WORK = ROOT / "build" / "sizing"
IDLE_TOLERANCE = 0.05


class MeasureError(ValueError):
    pass


def amplifier():
    """The amplifier's sizing problem."""
    return {"name": "putrail", "variables": space.VARIABLES, "outputs": space.outputs(),
            "limits": space.limits(), "netlists": ROOT / "netlist", "deck": DECK,
            "corners": list(corners.corners()), "modes": [0, 1]}


# Run folders and figures
class Runner:
    """Run folders numbered from one counter under the work folder."""

    def __init__(self, problem, work, jobs, log=print):
        self.problem = problem
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.jobs = jobs
        self.log = log
        self.template = Path(problem["deck"]).read_text()
        numbers = [int(match[1]) for path in self.work.glob("run_*")
                   if (match := re.fullmatch(r"run_(\d+)", path.name))]
        self.counter = itertools.count(max(numbers, default=0) + 1)

    def deck(self, corner, mode, files):
        text = (self.template.replace("@HEADER@", corners.header(corner))
                .replace("@NETLISTS@", "\n".join(f".include {name}" for name in files))
                .replace("@MODE@", str(mode)))
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise ValueError(f"{self.problem['deck']}: markers {left} not filled")
        return text

    def figures(self, points, places):
        """Simulate each point at each (corner, mode). Returns per point a
        dict (corner, mode) -> figures or -> the error of that run."""
        tasks, keys = [], []
        for index, point in enumerate(points):
            edits = space.edits(self.problem["variables"], point)
            for corner, mode in places:
                folder = self.work / f"run_{next(self.counter):05d}"
                files = netedit.copy_netlists(self.problem["netlists"], folder)
                netedit.apply(folder, edits)
                tasks.append({"deck": self.deck(corner, mode, files), "folder": folder,
                              "figures": ("idd_ua", "idd_op_ua"), "raws": ("loop.raw", "dcgain.raw")})
                keys.append((index, corner, mode))
        results = ngspice.run_many(tasks, jobs=self.jobs)

        found = [dict() for _ in points]
        for (index, corner, mode), result in zip(keys, results):
            try:
                if isinstance(result, Exception):
                    raise result
                found[index][(corner, mode)] = measure(result)
            except (ngspice.NgspiceError, extract.ExtractError, raw.RawFileError, MeasureError) as error:
                found[index][(corner, mode)] = error
        return found

    def simulate(self, points):
        """Model values of every output for each point, or the first error."""
        outputs = self.problem["outputs"]
        places = sorted({(output.corner, output.mode) for output in outputs})
        results = []
        for per_place in self.figures(points, places):
            errors = [value for value in per_place.values() if isinstance(value, Exception)]
            if errors:
                results.append(errors[0])
                continue
            try:
                results.append({output.name: output.model(per_place[(output.corner, output.mode)][output.figure])
                                for output in outputs})
            except ValueError as error:
                results.append(MeasureError(f"figure out of range: {error}"))
        return results


def measure(result):
    """Sizing figures of one run of the sizing deck."""
    printed = result["figures"]
    idle, operating = printed["idd_ua"], printed["idd_op_ua"]
    folder = result["folder"]
    if idle <= 0 or operating <= 0:
        raise MeasureError(f"{folder}: supply current {idle} uA after power-up, {operating} uA at the"
                           " operating point")

    # Compare the AC operating point with the powered-up state, because another state
    # would give AC figures of the wrong circuit.
    if abs(idle - operating) > IDLE_TOLERANCE * idle:
        raise MeasureError(f"{folder}: supply current {idle:.4g} uA after power-up but {operating:.4g} uA"
                           " at the AC operating point")

    loop = result["raws"]["loop.raw"][0]
    frequency = raw.vector(loop, "frequency")
    gain = extract.loop_gain(raw.vector(loop, "v(out)"), raw.vector(loop, "v(inn)"))
    dc = result["raws"]["dcgain.raw"][0]
    dc_gain = extract.loop_gain(raw.vector(dc, "v(out)"), raw.vector(dc, "v(inn)"))
    return {"idd_ua": idle, "ugf_khz": extract.unity_gain_frequency(frequency, gain) / 1e3,
            "pm_deg": extract.phase_margin(frequency, gain),
            "a0_db": extract.dc_gain_db(raw.vector(dc, "frequency"), dc_gain)}


# Search over the metamodels
def predictor(model, output):
    def predict(points):
        mean = model.predict(points)[0]
        return np.exp(mean) if output.relative else mean
    return predict


def figure_error(model, output, limit):
    """CV error in the figure's units near the limit."""
    error = model.cv_rmse()
    return math.expm1(error) * abs(limit) if output.relative else error


def rules_and_cost(problem, models):
    """Search rules for every limit at every modelled corner, each with a
    margin of the CV error plus 5% of the limit, and the merit to minimise."""
    by_place = {(output.figure, output.corner, output.mode): output for output in problem["outputs"]}
    rules, currents, margins = [], [], []
    for limit in problem["limits"]:
        bound = limit.get("min", limit.get("max"))
        modelled = []
        for corner in limit["corners"]:
            output = by_place.get((limit["base"], corner, limit["mode"]))
            if output is None:
                continue
            model = models[output.name]
            rule = {"name": f"{limit['name']}@{corner}", "predict": predictor(model, output),
                    "margin": figure_error(model, output, bound) + 0.05 * abs(bound)}
            rule["min" if "min" in limit else "max"] = bound
            rules.append(rule)
            modelled.append(rule["predict"])
            if limit["base"] == "idd_ua" and "max" in limit:
                currents.append((rule["predict"], limit["max"]))
        if "min" in limit and modelled:
            margins.append((modelled, bound))
    if not currents:
        raise ValueError("no supply current output to minimise")

    def cost(points):
        total = sum(predict(points) / bound for predict, bound in currents)
        for predicts, bound in margins:
            worst = np.min([predict(points) for predict in predicts], axis=0)
            total = total - margin_credit(worst, bound)
        return total
    return rules, cost


def margin_credit(worst, bound):
    """Credit of the merit for a figure's worst margin over its lower limit,
    growing with the margin up to space.MARGIN_CAP and flat beyond it."""
    return space.MARGIN_WEIGHT * np.clip(np.asarray(worst, dtype=float) / bound - 1.0, 0.0, space.MARGIN_CAP)


def resimulated_cost(problem, figures):
    """Merit of re-simulated figures, as in the search, or None. The worst
    margin is taken over every corner of the limit."""
    total = 0.0
    for limit in problem["limits"]:
        values = [figures.get(corner, {}).get(limit["figure"]) for corner in limit["corners"]]
        if limit["base"] == "idd_ua" and "max" in limit:
            if any(value is None for value in values):
                return None
            total += sum(value / limit["max"] for value in values)
        elif "min" in limit:
            if any(value is None for value in values):
                return None
            total -= float(margin_credit(min(values), limit["min"]))
    return total


# Whole flow
def run(problem, scheme="adaptive", cap=300, batch=8, initial=None, jobs=8, seed=1, work=WORK,
        out=RECORDS, candidates=5, maxiter=200, log=print):
    variables = problem["variables"]
    dimensions = len(variables)
    runner = Runner(problem, Path(work), jobs, log)
    outputs = problem["outputs"]
    thresholds = {output.name: output.model_threshold() for output in outputs}
    log(f"sizing {problem['name']}: {dimensions} variables, {len(outputs)} outputs, scheme {scheme},"
        f" cap {cap}, {jobs} jobs, seed {seed}, runs in {work}")

    # simulate the centre point first, so that a broken setup stops the flow early
    centre = runner.simulate(np.full((1, dimensions), 0.5))[0]
    if not isinstance(centre, dict):
        raise RuntimeError(f"the centre point does not simulate: {centre}")
    log("centre point: " + ", ".join(f"{output.name} {output.figure_value(centre[output.name]):.4g}"
                                     for output in outputs))

    # sample
    sample = sampling.adaptive if scheme == "adaptive" else sampling.latin
    record, models = sample(runner.simulate, thresholds, dimensions, initial=initial, batch=batch,
                            cap=cap, seed=seed, log=log)
    log(f"sampling {'met every threshold' if record['met'] else 'stopped at the cap'} after"
        f" {record['samples']} samples ({record['failed']} failed)")

    # search the metamodels
    rules, cost = rules_and_cost(problem, models)
    found = search.search(cost, rules, dimensions, seed=seed, maxiter=maxiter, keep=candidates)
    log(f"search: {len(found)} candidates, best predicted cost {found[0]['cost']:.4g},"
        f" {sum(c['feasible'] for c in found)} predicted feasible")

    # re-simulate at every corner and mode
    places = [(corner, mode) for corner in problem["corners"] for mode in problem["modes"]]
    per_candidate = runner.figures(np.array([c["point"] for c in found]), places)
    entries = []
    for number, (candidate, per_place) in enumerate(zip(found, per_candidate), start=1):
        figures, errors = {}, []
        for (corner, mode), value in per_place.items():
            if isinstance(value, Exception):
                errors.append(str(value))
                continue
            for figure, number_value in value.items():
                figures.setdefault(corner, {})[f"{space.MODES[mode]}_{figure}"] = number_value
        predicted = {output.name: float(predictor(models[output.name], output)(candidate["point"][None])[0])
                     for output in outputs}
        entries.append({"name": f"candidate_{number}", "point": candidate["point"].tolist(),
                        "values": space.values(variables, candidate["point"]),
                        "predicted_cost": candidate["cost"], "predicted_feasible": candidate["feasible"],
                        "predicted": predicted, "figures": figures, "errors": errors,
                        "cost": resimulated_cost(problem, figures)})
        log(f"candidate {number}: predicted cost {candidate['cost']:.4g}, simulated cost"
            f" {entries[-1]['cost'] if entries[-1]['cost'] is not None else 'missing'},"
            f" {len(errors)} failed runs")

    # choose the winner
    best, ranking = winner.choose(entries, problem["limits"])
    chosen = next(entry for entry in entries if entry["name"] == best["name"])
    log(f"winner {best['name']}: {'meets every limit' if best['feasible'] else 'misses limits'},"
        f" cost {best['cost']:.4g}, violation {best['violation']:.4g}")

    result = {"problem": problem["name"], "scheme": scheme, "seed": seed, "cap": cap, "batch": batch,
              "jobs": jobs, "maxiter": maxiter,
              "variables": [{"name": v.name, "low": v.low, "high": v.high, "log": v.log, "unit": v.unit}
                            for v in variables],
              "limits": problem["limits"], "centre": {name: float(value) for name, value in centre.items()},
              "sampling": record,
              "models": {name: model.hyperparameters() for name, model in models.items()},
              "candidates": entries, "ranking": ranking, "winner": chosen}
    if out is not None:
        write_record(result, Path(out), log)
    return result


def write_record(result, folder, log=print):
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / f"{result['problem']}_{result['scheme']}_seed{result['seed']}"
    stem.with_suffix(".json").write_text(json.dumps(_finite(result), indent=1, default=_plain) + "\n")
    stem.with_suffix(".txt").write_text(summary(result))
    log(f"record written to {stem}.json and {stem}.txt")


def summary(result):
    record = result["sampling"]
    last = record["rounds"][-1]["errors"]
    winner_entry = result["winner"]
    lines = [f"Sizing record of {result['problem']}, scheme {result['scheme']}, seed {result['seed']}", "",
             f"Samples simulated: {record['samples']} of a cap of {result['cap']}, {record['failed']} failed.",
             f"Every output met its CV threshold: {'yes' if record['met'] else 'no'}.", "",
             "| Output | CV error | Threshold |", "|---|---|---|"]
    lines += [f"| {name} | {last[name]:.4g} | {record['thresholds'][name]:.4g} |" for name in last]
    lines += ["", f"Winner: {winner_entry['name']}, chosen from {len(result['candidates'])} re-simulated candidates.",
              "", "| Variable | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in winner_entry["values"].items()]
    lines += ["", "| Limit | Worst simulated | Bound | Met |", "|---|---|---|---|"]
    row = next(row for row in result["ranking"] if row["name"] == winner_entry["name"])
    for limit in result["limits"]:
        worst = row["worst"][limit["name"]]
        bound = f"min {limit['min']:g}" if "min" in limit else f"max {limit['max']:g}"
        lines.append(f"| {limit['name']} | {'missing' if worst is None else f'{worst:.4g}'} | {bound} |"
                     f" {'yes' if row['shortfalls'][limit['name']] == 0 else 'no'} |")
    return "\n".join(lines) + "\n"


def _finite(value):
    # JSON has no infinity, so a missing figure's infinite shortfall is written as text
    if isinstance(value, dict):
        return {key: _finite(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_finite(item) for item in value]
    if isinstance(value, float) and not math.isfinite(value):
        return str(value)
    return value


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer, np.bool_)):
        return value.item()
    if isinstance(value, Path):
        return str(value)
    raise TypeError(f"cannot write {type(value).__name__} to the record")
