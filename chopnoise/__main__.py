"""Chopped noise of the chop_noise bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from chopnoise import devices, fold
from sizing import raw

RAW_NAME = "chop_noise.raw"
SPOT_HZ = 1e3
BAND_HZ = (0.5, 150.0)

# The spectrum must reach the 100th harmonic, so that the white tail above it
# carries well under 1 % of the fold.
HARMONICS_NEEDED = 100

# Devices listed one by one in the split at 1 kHz
LISTED = 12
SILENT = 1e-300


class RunError(Exception):
    pass


def load(path):
    """Return the frequency, fch and the input-referred density (V^2/Hz) of each
    device of one run, with the set of devices that are chopped."""
    try:
        plot = raw.plot(path, "noise spectral")
        frequency = raw.vector(plot, "frequency")
        chop = raw.vector(plot, "chop_hz")
        raw.vector(plot, "onoise_spectrum")
        raw.vector(plot, "inoise_spectrum")
    except raw.RawFileError as error:
        raise RunError(str(error)) from None
    if len(frequency) == 0:
        raise RunError(f"{path}: spectrum has no points")
    for name, values in plot["vectors"].items():
        if np.iscomplexobj(values):
            raise RunError(f"{path}: {name} is complex, a real noise plot is expected")

    # Check the clock frequency that the deck wrote beside the spectrum
    fch = float(chop[0])
    if not (math.isfinite(fch) and fch > 0) or np.any(chop != fch):
        raise RunError(f"{path}: chop_hz is not one positive frequency")

    # Check the input noise before any device is referred to it
    amplitude = raw.vector(plot, "inoise_spectrum")
    bad = np.flatnonzero(~(amplitude > 0))
    if len(bad):
        raise RunError(f"{path}: input noise {amplitude[bad[0]]:.4g} V/rtHz at"
                       f" {frequency[bad[0]]:.4g} Hz is not positive")

    vectors = {name.lower(): values for name, values in plot["vectors"].items()}
    try:
        densities, chopped = devices.split(vectors)
    except devices.DeviceError as error:
        raise RunError(f"{path}: {error}") from None
    return frequency, fch, densities, chopped


def short_name(name):
    """Device name without the vector prefix and the kit's model level."""
    path = devices.device_path(name)
    if len(path) > 1 and path[-1].startswith("msky130"):
        path = path[:-1]
    if path and path[0] in ("m", "r"):
        path = path[1:]
    return ".".join(path)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise RunError("SIGNOFF_DIR is not set")
    path = Path(directory) / RAW_NAME
    frequency, fch, densities, chopped = load(path)
    print(f"chopnoise: {len(frequency)} points from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz,"
          f" chopped at {fch / 1e3:.4g} kHz, {len(densities)} devices, {len(chopped)} of them chopped")

    # Check that the spectrum reaches every frequency the fold needs
    if frequency[0] > fch + BAND_HZ[0]:
        raise RunError(f"{path}: spectrum starts at {frequency[0]:.4g} Hz, above fch + {BAND_HZ[0]} Hz")
    if frequency[-1] < HARMONICS_NEEDED * fch:
        raise RunError(f"{path}: spectrum ends at {frequency[-1]:.4g} Hz, below"
                       f" {HARMONICS_NEEDED} fch ({HARMONICS_NEEDED * fch:.4g} Hz)")

    # Sum each side, the chopped one to be folded and the rest as it stands
    inside = sum(densities[name] for name in chopped)
    outside = sum(densities[name] for name in densities if name not in chopped)

    # Check that each side makes noise at every frequency
    for side, density in (("chopped", inside), ("unchopped", outside)):
        bad = np.flatnonzero(~(density > 0))
        if len(bad):
            raise RunError(f"{path}: {side} devices give {density[bad[0]]:.4g} V^2/Hz at"
                           f" {frequency[bad[0]]:.4g} Hz, which is not positive")

    # Fold the chopped side at 1 kHz and over the ECG band
    try:
        harmonics, terms, tail = fold.fold_terms(frequency, inside, fch, SPOT_HZ)
        inside_spot = float(fold.fold(frequency, inside, fch, SPOT_HZ))
        outside_spot = float(fold.interpolate(*fold.check_spectrum(frequency, outside), SPOT_HZ))
        spot = inside_spot + outside_spot
        band = fold.chopped_band_noise(frequency, inside, outside, fch, *BAND_HZ)
        standing = float(fold.interpolate(frequency, inside + outside, SPOT_HZ))

        # Share of each device at 1 kHz, a silent stretch floored for the log-log interpolation
        shares = []
        for name, density in densities.items():
            floored = np.maximum(density, SILENT)
            if name in chopped:
                share = float(fold.fold(frequency, floored, fch, SPOT_HZ))
            else:
                share = float(fold.interpolate(frequency, floored, SPOT_HZ))
            shares.append((share, name))
    except fold.SpectrumError as error:
        raise RunError(f"{path}: {error}") from None

    print("chopnoise: estimate for an ideal square-wave chopper, folded from the .noise spectrum"
          " with the choppers standing, only the devices between the choppers folded")
    print(f"chopnoise: odd harmonics 1 to {harmonics[-1]} from the spectrum, a white tail above"
          f" {frequency[-1]:.4g} Hz at its top density, {100 * tail / inside_spot:.3g} % of the"
          f" chopped fold at 1 kHz")
    print(f"chopnoise: first harmonic {100 * terms[0] / inside_spot:.3g} % of the chopped fold at 1 kHz")
    print(f"chopnoise: standing {math.sqrt(standing) * 1e9:.4g} nV/rtHz at 1 kHz")
    print(f"chopnoise: at 1 kHz, chopped {math.sqrt(inside_spot) * 1e9:.4g} nV/rtHz folded,"
          f" unchopped {math.sqrt(outside_spot) * 1e9:.4g} nV/rtHz")

    # List the largest devices at 1 kHz
    shares.sort(reverse=True)
    for share, name in shares[:LISTED]:
        side = "chopped" if name in chopped else "unchopped"
        print(f"chopnoise:   {short_name(name):24s} {side:9s} {math.sqrt(share) * 1e9:8.2f} nV/rtHz"
              f" {100 * share / spot:6.2f} %")

    print(f"en_1k_nv = {math.sqrt(spot) * 1e9:.6g}")
    print(f"en_ecg_uv = {band * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"chopnoise: {error}", file=sys.stderr)
        sys.exit(1)
