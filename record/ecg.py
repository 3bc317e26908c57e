"""ECG-like record for the sampling bench."""

import argparse
import math
import os

import numpy as np

# Wave shapes of one beat: (offset from the R peak in s, width in s, height in V)
BEAT = (
    (-0.20, 0.025, 0.08),   # P
    (-0.04, 0.010, -0.10),  # Q
    (0.00, 0.012, 0.50),    # R
    (0.04, 0.012, -0.12),   # S
    (0.28, 0.045, 0.15),    # T
)


def waveform(duration, step, seed, rate_bpm=72.0, middle=0.8, wander=0.2, noise=0.002):
    """Return times and levels of a seeded ECG-like signal around middle."""
    rng = np.random.default_rng(seed)
    times = np.arange(0.0, duration + step / 2, step)
    levels = np.full_like(times, middle)

    # Place the beats with a little rate jitter
    period = 60.0 / rate_bpm
    peak = 0.3
    while peak < duration + 0.5:
        for offset, width, height in BEAT:
            levels += height * np.exp(-0.5 * ((times - peak - offset) / width) ** 2)
        peak += period * (1.0 + 0.05 * rng.standard_normal())

    # Add baseline wander and white noise
    phase = rng.uniform(0.0, 2.0 * math.pi)
    levels += wander * np.sin(2.0 * math.pi * 0.3 * times + phase)
    levels += noise * rng.standard_normal(times.size)
    return times, levels


def write_source(path, name, node, times, levels):
    """Write a voltage source with the record as its PWL."""
    pairs = [f"{t:.6g} {v:.6f}" for t, v in zip(times, levels)]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    with open(path, "w") as handle:
        handle.write("* ECG-like record written by record/ecg.py\n")
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--duration", type=float, default=2.0)
    parser.add_argument("--step", type=float, default=0.5e-3)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    times, levels = waveform(args.duration, args.step, args.seed)
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    write_source(args.output, "vecg", "source", times, levels)
    print(f"ecg: {times.size} points over {args.duration} s, {levels.min():.3f} V to {levels.max():.3f} V, "
          f"seed {args.seed}, written to {args.output}")


if __name__ == "__main__":
    main()
