"""GP regression and sampling tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import sampling  # noqa: E402
from sizing.gp import GaussianProcess  # noqa: E402
from sizing.lhs import latin_hypercube  # noqa: E402


def smooth(points):
    x, y = points[:, 0], points[:, 1]
    return np.sin(3.0 * x) * np.cos(2.0 * y) + 0.5 * x * y


def bowl(points):
    return 10.0 * np.sum((points - 0.4) ** 2, axis=1) + np.sin(4.0 * points[:, 0])


def test_latin_hypercube_fills_every_slice():
    points = latin_hypercube(20, 3, seed=4)
    slices = np.floor(points * 20).astype(int)
    print("slice counts per axis:", [np.bincount(slices[:, axis], minlength=20).tolist() for axis in range(3)])
    for axis in range(3):
        assert sorted(slices[:, axis]) == list(range(20))
    assert np.array_equal(points, latin_hypercube(20, 3, seed=4))
    assert not np.array_equal(points, latin_hypercube(20, 3, seed=5))


def test_regression_reaches_error_on_2d_function():
    points = latin_hypercube(40, 2, seed=1)
    model = GaussianProcess(points, smooth(points), low=0.0, high=1.0, seed=1)
    test = np.random.default_rng(9).random((2000, 2))
    mean, variance = model.predict(test)
    test_rmse = np.sqrt(np.mean((mean - smooth(test)) ** 2))
    print(f"40 samples: CV RMSE {model.cv_rmse():.2e}, test RMSE {test_rmse:.2e},"
          f" lengths {np.round(model.lengths, 3)}, noise ratio {model.noise_ratio:.1e}")
    assert model.cv_rmse() < 5e-3
    assert test_rmse < 5e-3
    assert np.all(variance >= 0)


def test_regression_in_output_units_and_3d():
    # scaled inputs and outputs: errors must come back in the output's units
    low, high = np.array([1.0, 10.0, -5.0]), np.array([2.0, 50.0, 5.0])
    unit = latin_hypercube(60, 3, seed=2)
    inputs = low + unit * (high - low)
    outputs = 1000.0 * (bowl(unit) + unit[:, 2])
    model = GaussianProcess(inputs, outputs, low=low, high=high, seed=2)
    test_unit = np.random.default_rng(3).random((2000, 3))
    mean, _ = model.predict(low + test_unit * (high - low))
    test_rmse = np.sqrt(np.mean((mean - 1000.0 * (bowl(test_unit) + test_unit[:, 2])) ** 2))
    print(f"3-D, outputs near 1e3: CV RMSE {model.cv_rmse():.3g}, test RMSE {test_rmse:.3g}")
    assert model.cv_rmse() < 20.0
    assert test_rmse < 20.0
    assert model.cv_rmse() > test_rmse / 5.0


def test_cv_gradient_matches_finite_differences():
    points = latin_hypercube(25, 3, seed=7)
    model = GaussianProcess(points, bowl(points), low=0.0, high=1.0, seed=7, starts=1)
    theta = np.log([0.4, 0.8, 1.5, 1e-3])
    _, slope = model._cv_error(theta)
    step = 1e-6
    numeric = [(model._cv_error(theta + step * np.eye(4)[i], gradient=False)
                - model._cv_error(theta - step * np.eye(4)[i], gradient=False)) / (2 * step) for i in range(4)]
    print("analytic", slope, "numeric", np.array(numeric))
    assert np.allclose(slope, numeric, rtol=1e-4, atol=1e-9)


def test_variance_grows_away_from_data():
    points = latin_hypercube(15, 1, seed=3) * 0.5
    model = GaussianProcess(points, np.sin(6 * points[:, 0]), low=0.0, high=1.0, seed=3)
    inside = model.predict(points)[1].max()
    outside = model.predict(np.array([[0.95]]))[1][0]
    print(f"variance at data {inside:.2e}, at 0.95 {outside:.2e}")
    assert outside > 100 * inside


def test_kriging_believer_leaves_mean_and_lowers_variance():
    points = latin_hypercube(12, 2, seed=5)
    model = GaussianProcess(points, smooth(points), low=0.0, high=1.0, seed=5)
    new = np.array([[0.9, 0.1]])
    conditioned = model.condition(new)
    before, after = model.predict(new), conditioned.predict(new)

    # one more observation with noise variance n takes v to v n / (v + n)
    noise = model.signal_variance * model.noise_ratio * model.scale ** 2
    expected = before[1][0] * noise / (before[1][0] + noise)
    print(f"mean {before[0][0]:.4f} -> {after[0][0]:.4f}, variance {before[1][0]:.3e} -> {after[1][0]:.3e}"
          f" (expected {expected:.3e})")
    assert after[0][0] == pytest.approx(before[0][0], abs=1e-9)
    assert after[1][0] == pytest.approx(expected, rel=1e-3)
    assert after[1][0] < 0.5 * before[1][0]


def analytic_simulator(fail_region=False):
    calls = []

    def simulate(points):
        calls.append(len(points))
        results = []
        for point in points:
            if fail_region and point[0] > 0.9 and point[1] > 0.9:
                results.append(RuntimeError("no convergence"))
            else:
                results.append({"smooth": float(smooth(point[None])[0]), "bowl": float(bowl(point[None])[0])})
        return results
    return simulate, calls


def test_adaptive_sampling_meets_thresholds_and_counts_failures():
    simulate, calls = analytic_simulator(fail_region=True)
    thresholds = {"smooth": 2e-3, "bowl": 1e-2}
    record, models = sampling.adaptive(simulate, thresholds, 2, initial=12, batch=4, cap=80, seed=3,
                                       log=lambda text: print(text))
    last = record["rounds"][-1]
    print(f"samples {record['samples']}, failed {record['failed']}, errors {last['errors']}")
    assert record["met"]
    assert record["samples"] == sum(calls) < 80
    assert all(last["errors"][name] <= thresholds[name] for name in thresholds)
    assert record["failed"] == len(record["failures"])
    assert len(record["data"]["points"]) == record["samples"] - record["failed"]
    assert all(np.all(np.array(f["point"]) > 0.9) for f in record["failures"])
    assert [r["samples"] for r in record["rounds"]] == sorted(r["samples"] for r in record["rounds"])


def test_batch_is_spread_by_kriging_believer():
    points = latin_hypercube(10, 2, seed=1)
    model = GaussianProcess(points, smooth(points), low=0.0, high=1.0, seed=1)
    chosen = sampling._most_uncertain({"smooth": model}, {"smooth": 1e-3}, 6,
                                      np.random.default_rng(0).random((2000, 2)))
    gaps = [np.min(np.linalg.norm(np.delete(chosen, i, axis=0) - chosen[i], axis=1)) for i in range(6)]
    print("closest other chosen point:", np.round(gaps, 3))
    assert min(gaps) > 0.1


def test_cap_stops_sampling_and_both_schemes_report():
    simulate, _ = analytic_simulator()
    thresholds = {"smooth": 1e-9, "bowl": 1e-9}
    for scheme in (sampling.adaptive, sampling.latin):
        record, _ = scheme(simulate, thresholds, 2, initial=10, batch=8, cap=30, seed=2, log=lambda text: None)
        print(record["scheme"], [r["samples"] for r in record["rounds"]])
        assert not record["met"]
        assert record["samples"] == 30
        assert [r["samples"] for r in record["rounds"]] == [10, 18, 26, 30]


def peak(points):
    return np.exp(-40.0 * np.sum((points - 0.8) ** 2, axis=1)) + 0.2 * points[:, 0]


def test_adaptive_model_beats_latin_hypercube_at_equal_count():
    # CV error on an uncertainty design, which is heavy at the edges, reads
    # high, so the two schemes are compared on held-out points at one count.
    def simulate(points):
        return [{"peak": float(peak(point[None])[0])} for point in points]

    test = np.random.default_rng(99).random((3000, 2))
    found = {}
    for scheme in (sampling.adaptive, sampling.latin):
        record, models = scheme(simulate, {"peak": 1e-9}, 2, initial=12, batch=4, cap=60, seed=1,
                                log=lambda text: None)
        held_out = np.sqrt(np.mean((models["peak"].predict(test)[0] - peak(test)) ** 2))
        found[record["scheme"]] = (record["samples"], record["rounds"][-1]["errors"]["peak"], held_out)
    print("samples, CV RMSE, held-out RMSE:", found)
    assert found["adaptive"][0] == found["lhs"][0] == 60
    assert found["adaptive"][2] < 0.7 * found["lhs"][2]
