"""Model against the transistors in cases that its fit never saw."""

import os
import sys

from sizing import ngspice, raw

from . import decks, fit
from .__main__ import OSDI, Bench, fit_model, levels, response

LOADS = (20e-12, 50e-12)


def main():
    try:
        bench = Bench(os.environ)
        fitted = fit_model(bench)
        model = decks.model(bench.vdd, bench.mode, fitted["parameters"])
        rows = []

        # Heavier loads at mid-supply
        for load in LOADS:
            name = f"{load * 1e12:.0f}pf"
            measured = response(bench, f"transistor_{name}", bench.transistors(), load_capacitance=load)
            modelled = response(bench, f"model_{name}", model, osdi=OSDI, load_capacitance=load)
            rows.append((f"{load * 1e12:.0f} pF, input {bench.level:.2f} V", measured["ugf_khz"] * 1e3,
                         measured["pm_deg"], modelled["ugf_khz"] * 1e3, modelled["pm_deg"]))

        # Input edges in the specified load
        model_levels, _ = levels(bench, "model_levels", model, fitted["edges"], osdi=OSDI)
        for level in fitted["edges"]:
            rows.append((f"10 pF, input {level:.2f} V", *fit.margin(*fitted["by_level"][level]),
                         *fit.margin(*model_levels[level])))
    except (fit.FitError, ngspice.NgspiceError, raw.RawFileError) as error:
        print(f"cases: failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"| Case ({bench.corner}, mode {bench.mode}) | Transistors UGF (kHz) | Transistors PM (deg) |"
          " Model UGF (kHz) | Model PM (deg) | UGF error (%) |")
    print("|---|---|---|---|---|---|")
    for case, ugf, margin, model_ugf, model_margin in rows:
        print(f"| {case} | {ugf / 1e3:.1f} | {margin:.1f} | {model_ugf / 1e3:.1f} | {model_margin:.1f} |"
              f" {(model_ugf - ugf) / ugf * 100:+.1f} |")
    worst = max(abs(row[3] - row[1]) / row[1] * 100 for row in rows)
    print(f"cases_ugf_error_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
