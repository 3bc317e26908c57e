"""Chopper noise folding."""

import math

import numpy as np

# Sum of 1/n^2 over every odd n
ODD_SQUARE_SUM = math.pi ** 2 / 8


class SpectrumError(ValueError):
    pass


def check_spectrum(frequency, density):
    """Return the spectrum as float arrays, or raise SpectrumError."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise SpectrumError(f"frequency and density differ in shape ({frequency.shape}, {density.shape})")
    if len(frequency) < 2:
        raise SpectrumError(f"spectrum has {len(frequency)} points, at least 2 needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SpectrumError("spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("frequencies must be positive and rise from point to point")
    bad = np.flatnonzero(density <= 0)
    if len(bad):
        raise SpectrumError(f"density {density[bad[0]]:.4g} at {frequency[bad[0]]:.4g} Hz is not positive")
    return frequency, density


def interpolate(frequency, density, at):
    """Interpolate the density log-log at the frequencies at."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise SpectrumError(f"{np.min(at):.4g} Hz to {np.max(at):.4g} Hz lies outside the spectrum"
                            f" ({frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz)")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def tail_weight(last):
    """Sum of 1/n^2 over the odd n above last."""
    harmonics = np.arange(1, last + 1, 2, dtype=float)
    return ODD_SQUARE_SUM - np.sum(1 / harmonics[::-1] ** 2)


def fold_terms(frequency, density, fch, at):
    """Fold the standing spectrum at one frequency.

    Return the odd harmonics n that the spectrum covers, the term
    8 / pi^2 * S(n fch + at) / n^2 of each, and the term of the white tail,
    which takes the top density for every odd harmonic above the spectrum.
    """
    frequency, density = check_spectrum(frequency, density)
    if not (math.isfinite(fch) and fch > 0):
        raise SpectrumError(f"chopping frequency {fch!r} is not positive")
    if not (math.isfinite(at) and at >= 0):
        raise SpectrumError(f"fold frequency {at!r} is not zero or positive")

    # Take every odd harmonic that stays inside the spectrum
    last = math.floor((frequency[-1] - at) / fch)
    if last % 2 == 0:
        last -= 1
    if last < 1:
        raise SpectrumError(f"spectrum ends at {frequency[-1]:.4g} Hz, below fch + f"
                            f" ({fch + at:.4g} Hz)")
    harmonics = np.arange(1, last + 1, 2)
    standing = interpolate(frequency, density, harmonics * fch + at)

    scale = 8 / math.pi ** 2
    terms = scale * standing / harmonics.astype(float) ** 2
    tail = scale * density[-1] * tail_weight(last)
    return harmonics, terms, tail


def fold(frequency, density, fch, at):
    """Folded density (V^2/Hz) of an ideal square-wave chopper at the frequencies at."""
    at = np.asarray(at, dtype=float)
    folded = []
    for point in at.ravel():
        _, terms, tail = fold_terms(frequency, density, fch, float(point))
        folded.append(np.sum(terms[::-1]) + tail)
    return np.array(folded).reshape(at.shape)


def integrate(frequency, density, low, high):
    """Integral of the density from low to high (V^2), each piece a power law."""
    frequency, density = check_spectrum(frequency, density)
    if not low < high:
        raise SpectrumError(f"band {low:.4g} Hz to {high:.4g} Hz is empty")

    # Clip the spectrum to the band
    inside = (frequency > low) & (frequency < high)
    edges = interpolate(frequency, density, [low, high])
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])

    # Integrate each piece exactly as the power law through its ends
    ratio = np.log(points[1:] / points[:-1])
    slope = np.log(values[1:] / values[:-1]) / ratio
    exponent = (slope + 1) * ratio
    safe = np.where(np.abs(exponent) < 1e-12, 1.0, exponent)
    growth = np.where(np.abs(exponent) < 1e-12, 1.0, np.expm1(safe) / safe)
    return float(np.sum(values[:-1] * points[:-1] * ratio * growth))


def band_noise(frequency, density, fch, low, high, points=61):
    """Folded noise over the band from low to high, in Vrms."""
    grid = np.geomspace(low, high, points)
    return math.sqrt(integrate(grid, fold(frequency, density, fch, grid), low, high))


def chopped_density(frequency, chopped, unchopped, fch, at):
    """Density (V^2/Hz) at the frequencies at, the chopped share folded and the rest added as it stands."""
    frequency, unchopped = check_spectrum(frequency, unchopped)
    return fold(frequency, chopped, fch, at) + interpolate(frequency, unchopped, at)


def chopped_band_noise(frequency, chopped, unchopped, fch, low, high, points=61):
    """Noise over the band from low to high, in Vrms, the chopped share folded."""
    grid = np.geomspace(low, high, points)
    return math.sqrt(integrate(grid, chopped_density(frequency, chopped, unchopped, fch, grid), low, high))
