"""Latin hypercube design."""

import numpy as np


def latin_hypercube(count, dimensions, seed):
    """count points on [0, 1]^dimensions, one in each of count equal slices
    of every axis, placed at random inside its slice."""
    if count < 1 or dimensions < 1:
        raise ValueError(f"need at least one point and one dimension, got {count} and {dimensions}")
    generator = np.random.default_rng(seed)
    slices = np.array([generator.permutation(count) for _ in range(dimensions)]).T
    return (slices + generator.random((count, dimensions))) / count
