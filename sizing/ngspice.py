"""ngspice batch runner."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import raw

DECK = "deck.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TIMEOUT = 900
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                    r"|is not available or has zero length|no simulations run", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def prepare(folder, deck):
    """Write the deck and its .spiceinit into the run folder. A .control block
    is required, and set num_threads=1 is added to it where missing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise NgspiceError(f"{folder / DECK}: deck has no .control block")
    if not any(re.fullmatch(r"set\s+num_threads\s*=\s*1", line.strip()) for line in lines):
        for index in reversed(starts):
            lines.insert(index + 1, "set num_threads=1")
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / DECK).write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder / DECK


def run(deck, folder, figures=(), raws=(), timeout=TIMEOUT):
    """Run one deck in its own folder. Returns the printed figures, the plots
    of every raw file written (file name -> plots) and the output text."""
    path = prepare(folder, deck)
    folder = path.parent
    where = f"{path}"

    # HOME points at the run folder so that no user .spiceinit is read
    environment = dict(os.environ, HOME=str(folder.resolve()))
    try:
        process = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{where}: ngspice did not finish within {timeout} s") from None
    except FileNotFoundError:
        raise NgspiceError(f"{where}: ngspice is not installed") from None
    (folder / "stdout.txt").write_text(process.stdout)
    (folder / "stderr.txt").write_text(process.stderr)

    # check for failures
    if process.returncode != 0:
        raise NgspiceError(f"{where}: ngspice exited with {process.returncode}: {_first_error(process)}")
    errors = [line.strip() for line in (process.stdout + process.stderr).splitlines() if ERRORS.search(line)]
    if errors:
        raise NgspiceError(f"{where}: ngspice reported '{errors[0]}'"
                           + (f" and {len(errors) - 1} more" if len(errors) > 1 else ""))

    found = parse_figures(process.stdout, where)
    missing = [name for name in figures if name not in found]
    if missing:
        raise NgspiceError(f"{where}: no figure {', '.join(missing)} in {folder / 'stdout.txt'}")
    plots = {}
    for name in sorted({*raws, *(p.name for p in folder.glob("*.raw"))}):
        try:
            plots[name] = raw.read(folder / name)
        except raw.RawFileError as error:
            raise NgspiceError(f"{where}: {error}") from None
    return {"folder": str(folder), "figures": found, "raws": plots, "stdout": process.stdout}


def parse_figures(text, where="stdout"):
    """Figures printed as 'name = number'. A figure printed twice, or with a
    value that is not a finite number, is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise NgspiceError(f"{where}: figure {name} is {value}")
        if name in found:
            raise NgspiceError(f"{where}: figure {name} printed twice")
        found[name] = number
    return found


def run_many(tasks, jobs=8, timeout=TIMEOUT):
    """Run tasks (dicts of run's arguments) up to jobs at once. Results come
    back in task order, with a failed run as its NgspiceError."""
    def one(task):
        try:
            return run(timeout=timeout, **task)
        except NgspiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(one, tasks))


def _first_error(process):
    for line in (process.stderr + process.stdout).splitlines():
        if ERRORS.search(line):
            return line.strip()
    lines = [line for line in process.stderr.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no message"
