"""Chopped noise of the chop_noise bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from chopnoise import fold
from sizing import raw

RAW_NAME = "chop_noise.raw"
SPOT_HZ = 1e3
BAND_HZ = (0.5, 150.0)

# The spectrum must reach the 100th harmonic, so that the white tail above it
# carries well under 1 % of the fold.
HARMONICS_NEEDED = 100


class RunError(Exception):
    pass


def load(path):
    """Return the frequency, the standing density (V^2/Hz) and fch of one run."""
    try:
        plot = raw.plot(path, "noise spectral")
        frequency = raw.vector(plot, "frequency")
        amplitude = raw.vector(plot, "inoise_spectrum")
        chop = raw.vector(plot, "chop_hz")
    except raw.RawFileError as error:
        raise RunError(str(error)) from None
    if len(frequency) == 0:
        raise RunError(f"{path}: spectrum has no points")
    for name, values in (("frequency", frequency), ("inoise_spectrum", amplitude), ("chop_hz", chop)):
        if np.iscomplexobj(values):
            raise RunError(f"{path}: {name} is complex, a real noise plot is expected")

    # Check the clock frequency that the deck wrote beside the spectrum
    fch = float(chop[0])
    if not (math.isfinite(fch) and fch > 0) or np.any(chop != fch):
        raise RunError(f"{path}: chop_hz is not one positive frequency")

    # Square ngspice's V/rtHz only once every point is known positive
    bad = np.flatnonzero(~(amplitude > 0))
    if len(bad):
        raise RunError(f"{path}: input noise {amplitude[bad[0]]:.4g} V/rtHz at"
                       f" {frequency[bad[0]]:.4g} Hz is not positive")
    return frequency, amplitude ** 2, fch


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RunError("SIGNOFF_DIR is not set")
    path = Path(directory) / RAW_NAME
    frequency, density, fch = load(path)
    print(f"chopnoise: {len(frequency)} points from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz,"
          f" chopped at {fch / 1e3:.4g} kHz")

    # Check that the spectrum reaches every frequency the fold needs
    if frequency[0] > fch + BAND_HZ[0]:
        raise RunError(f"{path}: spectrum starts at {frequency[0]:.4g} Hz, above fch + {BAND_HZ[0]} Hz")
    if frequency[-1] < HARMONICS_NEEDED * fch:
        raise RunError(f"{path}: spectrum ends at {frequency[-1]:.4g} Hz, below"
                       f" {HARMONICS_NEEDED} fch ({HARMONICS_NEEDED * fch:.4g} Hz)")

    # Fold at 1 kHz and over the ECG band
    try:
        harmonics, terms, tail = fold.fold_terms(frequency, density, fch, SPOT_HZ)
        spot = float(fold.fold(frequency, density, fch, SPOT_HZ))
        band = fold.band_noise(frequency, density, fch, *BAND_HZ)
        standing = float(fold.interpolate(frequency, density, SPOT_HZ))
    except fold.SpectrumError as error:
        raise RunError(f"{path}: {error}") from None

    print("chopnoise: estimate for an ideal square-wave chopper, folded from the .noise spectrum"
          " with the choppers standing")
    print(f"chopnoise: odd harmonics 1 to {harmonics[-1]} from the spectrum, a white tail above"
          f" {frequency[-1]:.4g} Hz at its top density, {100 * tail / spot:.3g} % of the fold at 1 kHz")
    print(f"chopnoise: first harmonic {100 * terms[0] / spot:.3g} % of the fold at 1 kHz")
    print(f"chopnoise: standing {math.sqrt(standing) * 1e9:.4g} nV/rtHz at 1 kHz")
    print(f"en_1k_nv = {math.sqrt(spot) * 1e9:.6g}")
    print(f"en_ecg_uv = {band * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"chopnoise: {error}", file=sys.stderr)
        sys.exit(1)
