"""Gaussian process regression."""

import copy

import numpy as np
from scipy.linalg import LinAlgError, cho_factor, cho_solve
from scipy.optimize import minimize

# Bounds on normalised inputs and standardised outputs
LENGTH_BOUNDS = (0.03, 30.0)
NOISE_BOUNDS = (1e-7, 1e-1)
JITTER = 1e-10


class GaussianProcess:
    """Squared-exponential kernel with one length scale per input, a signal
    variance and a noise term. Inputs are scaled to [0, 1] from low and high
    (the data range when these are not given), outputs are standardised."""

    def __init__(self, inputs, outputs, low=None, high=None, folds=5, seed=0,
                 starts=3, start=None, theta=None, maxiter=200):
        inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
        outputs = np.asarray(outputs, dtype=float).ravel()
        if inputs.shape[0] != outputs.size:
            raise ValueError(f"{inputs.shape[0]} input rows but {outputs.size} outputs")
        if outputs.size < 3:
            raise ValueError(f"need at least 3 samples, got {outputs.size}")
        if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
            raise ValueError("inputs or outputs contain NaN or infinity")

        self.low = inputs.min(axis=0) if low is None else np.broadcast_to(np.asarray(low, float), inputs.shape[1:])
        self.high = inputs.max(axis=0) if high is None else np.broadcast_to(np.asarray(high, float), inputs.shape[1:])
        span = self.high - self.low
        self.span = np.where(span > 0, span, 1.0)
        self.inputs = inputs
        self.points = (inputs - self.low) / self.span
        self.outputs = outputs
        self.mean = outputs.mean()
        self.scale = outputs.std() if outputs.std() > 0 else 1.0
        self.target = (outputs - self.mean) / self.scale
        self.dimensions = inputs.shape[1]
        self.seed = seed
        self.folds = _folds(outputs.size, min(folds, outputs.size), seed)
        self._fold_data = None

        # tune by cross-validation unless the hyperparameters are given
        if theta is None:
            theta, self.cv_mse = self._tune(starts, start, maxiter)
        else:
            theta = np.asarray(theta, dtype=float)
            self.cv_mse = self._cv_error(theta, gradient=False)
        self.theta = theta
        self._factorise()

        # drop the fold distances, which take tens of MB at 300 samples
        self._fold_data = None

    # Hyperparameters and prediction
    @property
    def lengths(self):
        return np.exp(self.theta[:self.dimensions])

    @property
    def noise_ratio(self):
        return float(np.exp(self.theta[self.dimensions]))

    def hyperparameters(self):
        return {"lengths": self.lengths.tolist(), "signal_variance": self.signal_variance,
                "noise_variance": self.signal_variance * self.noise_ratio,
                "cv_rmse": self.cv_rmse()}

    def cv_rmse(self):
        return float(np.sqrt(self.cv_mse) * self.scale)

    def predict(self, inputs):
        """Mean and variance of the latent function, in the output's units."""
        points = (np.atleast_2d(np.asarray(inputs, dtype=float)) - self.low) / self.span
        cross = _correlation(points, self.points, self.lengths)
        mean = cross @ self.alpha
        solved = cho_solve(self.factor, cross.T)
        variance = self.signal_variance * np.clip(1.0 - np.sum(cross * solved.T, axis=1), 0.0, None)
        return mean * self.scale + self.mean, variance * self.scale ** 2

    def condition(self, inputs):
        """Add points at their predicted mean with the same hyperparameters
        (kriging believer). The variance then falls near the added points."""
        inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
        mean, _ = self.predict(inputs)
        other = copy.copy(self)
        other.inputs = np.vstack([self.inputs, inputs])
        other.points = (other.inputs - self.low) / self.span
        other.outputs = np.concatenate([self.outputs, mean])
        other.target = (other.outputs - self.mean) / self.scale
        other.folds, other._fold_data, other.cv_mse = None, None, np.nan

        # keep the standardisation and the signal variance
        other._factorise(signal_variance=self.signal_variance)
        return other

    # Fitting
    def _factorise(self, signal_variance=None):
        lengths, ratio = self.lengths, self.noise_ratio
        matrix = _correlation(self.points, self.points, lengths)
        matrix[np.diag_indices_from(matrix)] += ratio + JITTER
        self.factor = cho_factor(matrix, lower=True)
        self.alpha = cho_solve(self.factor, self.target)

        # The cross-validated mean does not depend on the overall scale, so the
        # signal variance is taken from the profile likelihood instead.
        if signal_variance is None:
            signal_variance = float(self.target @ self.alpha / self.target.size)
        self.signal_variance = signal_variance

    def _tune(self, starts, start, maxiter):
        generator = np.random.default_rng(self.seed)
        bounds = [tuple(np.log(LENGTH_BOUNDS))] * self.dimensions + [tuple(np.log(NOISE_BOUNDS))]
        guesses = [] if start is None else [np.clip(np.asarray(start, float), *np.array(bounds).T)]
        guesses.append(np.array([np.log(0.5)] * self.dimensions + [np.log(1e-4)]))
        while len(guesses) < max(starts, 1):
            guesses.append(np.concatenate([generator.uniform(np.log(0.1), np.log(3.0), self.dimensions),
                                           generator.uniform(np.log(1e-6), np.log(1e-2), 1)]))

        best_theta, best_error = None, np.inf
        for guess in guesses:
            result = minimize(self._cv_error, guess, jac=True, method="L-BFGS-B",
                              bounds=bounds, options={"maxiter": maxiter})
            error = self._cv_error(result.x, gradient=False)
            if error < best_error:
                best_theta, best_error = result.x, error
        if best_theta is None:
            raise ValueError("cross-validation failed at every start")
        return best_theta, best_error

    def _prepare_folds(self):
        # store squared distances per input as (dimension, row, column)
        self._fold_data = []
        for test in self.folds:
            train = np.setdiff1d(np.arange(self.target.size), test)
            train_points, test_points = self.points[train], self.points[test]
            self._fold_data.append((
                self.target[train], self.target[test],
                np.moveaxis((train_points[:, None, :] - train_points[None, :, :]) ** 2, 2, 0).copy(),
                np.moveaxis((test_points[:, None, :] - train_points[None, :, :]) ** 2, 2, 0).copy()))

    def _cv_error(self, theta, gradient=True):
        """Mean squared k-fold error of the standardised output, and its
        gradient over the log length scales and the log noise ratio."""
        if self._fold_data is None:
            self._prepare_folds()
        dimensions = self.dimensions
        inverse = np.exp(-2.0 * theta[:dimensions])
        ratio = np.exp(theta[dimensions])
        total = 0.0
        slope = np.zeros(dimensions + 1)

        for train_target, test_target, train_distance, test_distance in self._fold_data:
            count = train_target.size
            train_kernel = np.exp(-0.5 * (inverse @ train_distance.reshape(dimensions, -1))).reshape(count, count)
            test_kernel = np.exp(-0.5 * (inverse @ test_distance.reshape(dimensions, -1))).reshape(-1, count)
            matrix = train_kernel.copy()
            matrix[np.diag_indices_from(matrix)] += ratio + JITTER
            try:
                factor = cho_factor(matrix, lower=True)
            except LinAlgError:
                return (1e10, np.zeros_like(theta)) if gradient else 1e10
            alpha = cho_solve(factor, train_target)
            residual = test_kernel @ alpha - test_target
            total += residual @ residual
            if not gradient:
                continue

            # d(r.r) = 2 r.dK_vt.alpha - 2 beta.dA.alpha, beta = A^-1 K_tv r
            beta = cho_solve(factor, test_kernel.T @ residual)
            test_weight = (residual[:, None] * test_kernel * alpha[None, :]).ravel()
            train_weight = (beta[:, None] * train_kernel * alpha[None, :]).ravel()
            slope[:dimensions] += 2.0 * inverse * (test_distance.reshape(dimensions, -1) @ test_weight
                                                   - train_distance.reshape(dimensions, -1) @ train_weight)
            slope[dimensions] -= 2.0 * ratio * (beta @ alpha)

        size = self.target.size
        if not gradient:
            return total / size
        return total / size, slope / size


def _folds(count, folds, seed):
    order = np.random.default_rng(seed).permutation(count)
    return [np.sort(part) for part in np.array_split(order, folds)]


def _correlation(first, second, lengths):
    scaled_first, scaled_second = first / lengths, second / lengths
    distance = (np.sum(scaled_first ** 2, axis=1)[:, None] + np.sum(scaled_second ** 2, axis=1)[None, :]
                - 2.0 * scaled_first @ scaled_second.T)
    return np.exp(-0.5 * np.clip(distance, 0.0, None))
