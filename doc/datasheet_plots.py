# Datasheet plot generator

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import raw  # noqa: E402

MODES = {0: "slow", 1: "fast"}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLORS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ss_hot": "#d1495b", "ff_hot": "#e9a23b"}
EDGE_COLORS = ("#1f4e9c", "#d1495b")
HALF_LSB_BITS = 12
SAMPLE_WINDOWS = 5
STEP_WINDOWS = 10


class RunError(RuntimeError):
    pass


def loop_response(frequency, inn, out):
    """Loop gain in dB and phase in degrees of the follower broken at inn."""
    gain = -np.asarray(out) / np.asarray(inn)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # Start the phase near 0 deg, as ngspice's cph does for a loop with DC gain
    phase -= 360.0 * np.round(phase[0] / 360.0)
    return 20 * np.log10(np.abs(gain)), phase


def unity_crossing(frequency, gain_db, phase_deg):
    """First falling 0 dB crossing and the phase margin there, interpolated in log frequency."""
    gain_db = np.asarray(gain_db)
    below = np.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if len(below) == 0:
        raise RunError("loop gain never falls through 0 dB")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return 10 ** log_f, 180.0 + phase


def settling_time(time, voltage, start, end, tolerance):
    """Time from start until the voltage last leaves the tolerance band about its final level.

    The final level is the mean over the last 1 % of the window, as in the bench, and a
    voltage still outside the band there has not settled.
    """
    time = np.asarray(time)
    voltage = np.asarray(voltage)
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise RunError(f"fewer than three points between {start} s and {end} s")
    window = time[inside]
    final_from = end - (end - start) / 100
    final = window >= final_from
    level = voltage[inside][final].mean()
    error = np.abs(voltage[inside] - level)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if window[last] >= final_from or last == len(window) - 1:
        raise RunError(f"not settled to {tolerance} V by {end} s")
    # Interpolate the exit between the last point outside and the next one
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return window[last] + share * (window[last + 1] - window[last]) - start


def run_folder(run, bench, corner, mode, sample=None):
    """Folder of one run, named by signoff run (mode=1) or by signoff sim --at (mode=1.0)."""
    ending = f"_sample_{sample}" if sample else ""
    for spelling in (f"{mode}", f"{float(mode)}"):
        folder = Path(run) / "spec" / bench / f"{corner}_mode_{spelling}{ending}"
        if folder.is_dir():
            return folder
    raise RunError(f"{Path(run) / 'spec' / bench}: no run folder for {corner} mode {mode}{ending}")


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: figures of the run not found")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise RunError(f"{path}: no row, where and value columns")
    return rows


def characteristics(values):
    """Least, typical and greatest figure of each row and mode, with the corners of the extremes."""
    table = {}
    for row in values:
        words = [word.rstrip(",") for word in row["where"].split()]
        modes = [word for word in words if word.startswith("mode=")]
        if len(modes) != 1:
            raise RunError(f"row {row['row']} at {row['where']}: no single mode")
        try:
            key = (row["row"], int(float(modes[0].split("=")[1])))
            value = float(row["value"])
        except ValueError:
            raise RunError(f"row {row['row']} at {row['where']}: bad figure {row['value']!r}") from None
        table.setdefault(key, []).append((value, words[0], row["unit"]))
    summary = {}
    for key, figures in table.items():
        typical = [figure for figure in figures if figure[1] == "tt"]
        least = min(figures)
        greatest = max(figures)
        summary[key] = {"least": least[0], "least_at": least[1], "typical": typical[0][0] if typical else None,
                        "greatest": greatest[0], "greatest_at": greatest[1], "unit": figures[0][2],
                        "corners": len(figures)}
    return summary


def print_characteristics(values):
    print("| Row | Mode | Least | Typical | Greatest | Unit | Corners |")
    print("|---|---|---|---|---|---|---|")
    for (name, mode), line in sorted(characteristics(values).items()):
        typical = "" if line["typical"] is None else f"{line['typical']:.4g}"
        print(f"| {name} | {MODES[mode]} | {line['least']:.4g} ({line['least_at']}) | {typical} |"
              f" {line['greatest']:.4g} ({line['greatest_at']}) | {line['unit']} | {line['corners']} |")


# Current of each branch from VDD, from the schematic run of the branches bench
def print_branches(folder):
    names = ("bias", "tail", "fold", "tracking", "classab", "output", "rest", "idd")
    print("| Corner | Mode | " + " | ".join(names) + " |")
    print("|---|---|" + "---|" * len(names))
    for corner in CORNERS:
        for mode, label in MODES.items():
            log = run_folder(folder, "branches", corner, mode) / "run.log"
            currents = [printed_figure(log, f"{name}_ua") for name in names]
            print(f"| {corner} | {label} | " + " | ".join(f"{current:.3f}" for current in currents) + " |")


def netlists(run):
    """Count the runs that simulated the extracted layout and those that did not."""
    counts = {"extracted": 0, "schematic": 0}
    for cells in sorted(Path(run).glob("spec/*/*/cells.spice")):
        with cells.open() as handle:
            header = handle.readline() + handle.readline()
        counts["extracted" if "extracted by Magic" in header else "schematic"] += 1
    if not any(counts.values()):
        raise RunError(f"{run}: no netlist of any run found")
    return counts


def least_margin_corner(values, mode):
    """Corner of the least phase margin in one mode, from the pm row."""
    margins = {}
    for row in values:
        if row["row"] != "pm":
            continue
        words = row["where"].split()
        if f"mode={mode}" in words:
            margins[words[0]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in margins]
    if missing:
        raise RunError(f"pm row has no figure at {', '.join(missing)} in mode {mode}")
    return min(margins, key=margins.get)


def printed_figure(log, name):
    """Last value printed as 'name = number' in a run log."""
    if not log.is_file():
        raise RunError(f"{log}: run log not found")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log.read_text(), re.MULTILINE)
    if not found:
        raise RunError(f"{log}: no figure {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"{log}: bad figure {name} = {found[-1]!r}") from None


def vectors(folder, file_name, *names):
    plot = raw.plot(folder / file_name)
    scale = plot["vectors"][plot["names"][0]]
    if len(scale) < 2:
        raise RunError(f"{folder / file_name}: fewer than two points")
    # Node voltages are written as v(node)
    spelled = [f"v({name})" if f"v({name})" in map(str.lower, plot["names"]) else name for name in names]
    return [scale] + [raw.vector(plot, name) for name in spelled]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    import matplotlib.pyplot as pyplot
    pyplot.close(figure)
    size = path.stat().st_size
    print(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise RunError(f"{path}: {size} bytes, larger than 100 kB")


# Loop gain and phase at tt and at the corner of least margin
def plot_loop(run, values, out, pyplot):
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 5.6), sharex="col")
    for column, (mode, label) in enumerate(MODES.items()):
        worst = least_margin_corner(values, mode)
        for corner in dict.fromkeys(("tt", worst)):
            frequency, inn, output = vectors(run_folder(run, "loop", corner, mode), "loop.raw", "inn", "out")
            gain_db, phase_deg = loop_response(frequency, inn, output)
            ugf, margin = unity_crossing(frequency, gain_db, phase_deg)
            name = f"{corner}, {ugf / 1e3:.0f} kHz, {margin:.1f} deg"
            axes[0, column].semilogx(frequency, gain_db, color=COLORS[corner], label=name)
            axes[1, column].semilogx(frequency, phase_deg, color=COLORS[corner])
            print(f"loop {label} {corner}: {ugf / 1e3:.1f} kHz, {margin:.1f} deg")
        axes[0, column].set_title(f"{label.capitalize()} mode")
        axes[0, column].axhline(0, color="gray", linewidth=0.6)
        axes[0, column].set_ylim(-60, 120)
        axes[0, column].legend(fontsize=8)
        axes[1, column].axhline(-180, color="gray", linewidth=0.6)
        axes[1, column].set_ylim(-270, 10)
        axes[1, column].set_xlabel("Frequency (Hz)")
    axes[0, 0].set_ylabel("Loop gain (dB)")
    axes[1, 0].set_ylabel("Phase (deg)")
    for axis in axes.flat:
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "datasheet_loop.png")


# Large and small steps of the follower and its returns from the rails, at tt
def plot_step(run, out, pyplot):
    figure, axes = pyplot.subplots(3, 2, figsize=(9, 7.6))
    for column, (mode, label) in enumerate(MODES.items()):
        time, inp, output = vectors(run_folder(run, "step", "tt", mode), "step.raw", "inp", "out")
        window = time[-1] / STEP_WINDOWS

        # Draw the large steps in volts
        large = (time >= 1.8 * window) & (time <= 4 * window)
        axis = axes[0, column]
        axis.plot((time[large] - 2 * window) * 1e6, inp[large], color="gray", linewidth=0.8, label="inp")
        axis.plot((time[large] - 2 * window) * 1e6, output[large], color=COLORS["tt"], label="out")
        axis.set_title(f"{label.capitalize()} mode, tt")
        axis.set_ylabel("Voltage (V)")
        axis.legend(fontsize=8)

        # Draw the small step in millivolts above its start
        small = (time >= 4.95 * window) & (time <= 5.4 * window)
        axis = axes[1, column]
        base = inp[small][0]
        axis.plot((time[small] - 5 * window) * 1e6, (inp[small] - base) * 1e3, color="gray", linewidth=0.8)
        axis.plot((time[small] - 5 * window) * 1e6, (output[small] - base) * 1e3, color=COLORS["tt"])
        axis.set_ylabel("Step above mid-supply (mV)")

        # Draw both returns from a rail against the time of the return
        axis = axes[2, column]
        for start, name, color in ((7, "from 0 V", EDGE_COLORS[0]), (9, "from VDD", EDGE_COLORS[1])):
            shown = (time >= (start - 0.1) * window) & (time <= (start + 0.7) * window)
            axis.plot((time[shown] - start * window) * 1e6, output[shown], color=color, label=f"out, {name}")
        axis.set_ylabel("Voltage (V)")
        axis.legend(fontsize=8)
        for axis in axes[:, column]:
            axis.set_xlabel("Time (us)")
            axis.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_step.png")


# Supply current and unity-gain frequency against input common mode
def plot_common_mode(run, out, pyplot):
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 5.6), sharex="col")
    for column, (mode, label) in enumerate(MODES.items()):
        for corner in CORNERS:
            folder = run_folder(run, "cmcurve", corner, mode)
            level, current, ugf = vectors(folder, "cmcurve.raw", "idd_ua", "ugf_khz")
            supply = printed_supply(folder)
            axes[0, column].plot(level * supply, current, marker=".", color=COLORS[corner], label=corner)
            axes[1, column].plot(level * supply, ugf, marker=".", color=COLORS[corner])
        axes[0, column].set_title(f"{label.capitalize()} mode")
        axes[1, column].set_xlabel("Input common mode (V)")
        axes[0, column].legend(fontsize=8, ncol=2)
    axes[0, 0].set_ylabel("Supply current (uA)")
    axes[1, 0].set_ylabel("Unity-gain frequency (kHz)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_common_mode.png")


# Input noise density at every corner
def plot_noise(run, out, pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for column, (mode, label) in enumerate(MODES.items()):
        for corner in CORNERS:
            frequency, density = vectors(run_folder(run, "ecgnoise", corner, mode), "noise.raw", "inoise_spectrum")
            if np.any(density <= 0):
                raise RunError(f"ecgnoise {corner} mode {mode}: noise density not positive")
            axes[column].loglog(frequency, density * 1e9, color=COLORS[corner], label=corner)
        axes[column].axvspan(0.5, 150, color="gray", alpha=0.15, label="ECG band")
        axes[column].set_title(f"{label.capitalize()} mode")
        axes[column].set_xlabel("Frequency (Hz)")
        axes[column].grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("Input noise (nV/rtHz)")
    axes[0].legend(fontsize=8)
    save(figure, out / "datasheet_noise.png")


# Offset of the 30 mismatch samples at tt
def plot_offset(run, out, pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for column, (mode, label) in enumerate(MODES.items()):
        offsets = np.array([printed_figure(run_folder(run, "offset", "tt", mode, sample) / "run.log", "vos_mv")
                            for sample in range(1, 31)])
        sigma = offsets.std(ddof=1)
        reach = max(4.0, np.ceil(np.abs(offsets).max()))
        axes[column].hist(offsets, bins=np.arange(-reach, reach + 0.25, 0.5), color=COLORS["tt"], edgecolor="white")
        axes[column].set_title(f"{label.capitalize()} mode, tt, mean {offsets.mean():.2f} mV,"
                               f" sigma {sigma:.2f} mV", fontsize=10)
        axes[column].set_xlabel("Input offset (mV)")
        axes[column].grid(True, linewidth=0.3)
        print(f"offset {label}: sigma {sigma:.3f} mV of {len(offsets)} samples")
    axes[0].set_ylabel("Samples")
    save(figure, out / "datasheet_offset.png")


# Sampling capacitor after the switch closes, at tt
def plot_settling(run, out, pyplot):
    figure, axes = pyplot.subplots(2, 2, figsize=(9, 5.6))
    for column, (mode, label) in enumerate(MODES.items()):
        folder = run_folder(run, "sample", "tt", mode)
        time, output, held = vectors(folder, "sample.raw", "out", "held")
        window = time[-1] / SAMPLE_WINDOWS
        half_lsb = printed_supply(folder) / 2 ** (HALF_LSB_BITS + 1)
        for edge, (close, name) in enumerate(((2 * window, "rising"), (4 * window, "falling"))):
            shown = (time >= close - window / 20) & (time <= close + window / 4)
            settle = settling_time(time, held, close, close + window, half_lsb)
            step_time = (time[shown] - close) * 1e6
            axes[0, column].plot(step_time, held[shown], color=EDGE_COLORS[edge],
                                 label=f"held, {name}")
            axes[0, column].plot(step_time, output[shown], color="gray", linewidth=0.8,
                                 linestyle="--" if edge else "-", label=f"out, {name}")
            after = (time >= close) & (time <= close + window / 4)
            final = held[(time >= close + 0.99 * window) & (time <= close + window)].mean()
            error = np.abs(held[after] - final)
            axes[1, column].semilogy((time[after] - close) * 1e6, np.maximum(error, 1e-7) * 1e3,
                                     color=EDGE_COLORS[edge],
                                     label=f"{name}, {settle * 1e6:.2f} us")
            print(f"settling {label} {name}: {settle * 1e6:.3f} us to {half_lsb * 1e3:.3f} mV")
        axes[1, column].axhline(half_lsb * 1e3, color="black", linewidth=0.6)
        axes[0, column].set_title(f"{label.capitalize()} mode, tt")
        axes[0, column].set_ylabel("Voltage (V)")
        axes[1, column].set_ylabel("Error of held (mV)")
        axes[1, column].set_ylim(1e-3, 3e3)
        axes[1, column].set_xlabel("Time after the switch closes (us)")
        axes[0, column].legend(fontsize=7)
        axes[1, column].legend(fontsize=8)
        for axis in axes[:, column]:
            axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "datasheet_settling.png")


def printed_supply(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RunError(f"{deck}: deck not found")
    found = re.findall(r"^\.param vdd=(\S+)$", deck.read_text(), re.MULTILINE)
    if not found:
        raise RunError(f"{deck}: no vdd parameter")
    return float(found[0])


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("run", type=Path, help="folder of signoff run datasheet/putrail_datasheet.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--branches", type=Path, help="folder of signoff sim of the branches bench")
    options = parser.parse_args(arguments)
    run = options.run
    if not (run / "spec").is_dir():
        print(f"datasheet_plots: {run / 'spec'} not found", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    print(f"reading the run in {run}")
    try:
        values = read_values(run)
        counts = netlists(run)
        print(f"{counts['extracted']} runs on the extracted layout, {counts['schematic']} on the schematic")
        print_characteristics(values)
        if options.branches:
            counts = netlists(options.branches)
            print(f"branch currents: {counts['extracted']} runs on the extracted layout,"
                  f" {counts['schematic']} on the schematic")
            print_branches(options.branches)
        plot_loop(run, values, options.out, pyplot)
        plot_step(run, options.out, pyplot)
        plot_common_mode(run, options.out, pyplot)
        plot_noise(run, options.out, pyplot)
        plot_offset(run, options.out, pyplot)
        plot_settling(run, options.out, pyplot)
    except (RunError, raw.RawFileError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
