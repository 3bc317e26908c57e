# PutRailBuffer sizing

The sizing flow finds the first working sizes of the amplifier on Gaussian process metamodels. A squared-exponential kernel with one length scale per variable is fitted to each output, and its length scales and noise term are tuned by 5-fold cross-validation. Samples are added where the predictive variance is largest until every output's cross-validated error is below its threshold, or until the cap. A seeded differential evolution search then minimises a merit over the metamodels: the supply currents at tt over their limits, less a credit for the worst margin of each gain, UGF and phase-margin limit that grows up to a 15% margin. Every limit must hold at the modelled corners with a margin of the metamodel's error plus 5% of the limit. The best candidates are simulated again at all four corners in both modes, and the winner is chosen from those runs alone. The method follows Metamodel based Optimization for Analog Integrated Circuits (Grosu, Patache and David, Sections 3 and 4).

The package needs Python 3.11 with numpy and scipy (`pip install -r requirements.txt`), ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. `make size` runs it with 8 jobs.

## Running

You start the flow from the project's root:

```
python3 -m sizing --jobs 8 --seed 1
```

It prints each round as it runs and writes `sizing/records/putrail_adaptive_seed1.json` with a short summary beside it (`.txt`). The run folders are placed under `build/sizing/`, one folder a run, numbered after the highest folder already there. The exit code is 0 when the winner meets every limit, 1 when it misses any, and 2 when the setup or a simulation stops the flow.

| Option | Default | Meaning |
|---|---|---|
| `--scheme` | adaptive | `adaptive` for variance sampling, `lhs` for fresh Latin hypercube batches, the comparison scheme |
| `--cap` | 300 | Most samples simulated, failed ones included |
| `--batch` | 8 | Samples added per round |
| `--initial` | 4d+4 | Latin hypercube start |
| `--jobs` | 8 | ngspice runs at once, each on one thread |
| `--seed` | 1 | Seed of the design, the candidate pools, the folds and the search |
| `--candidates` | 5 | Candidates simulated again, 3 to 5 |
| `--maxiter` | 200 | Generations of the search |
| `--work`, `--out` | `build/sizing`, `sizing/records` | Run folders and record folder |

A sample fails when any of its runs exits non-zero, prints an ngspice error, misses a figure or raw file, or gives an operating point whose supply current differs by more than 5% from the current after power-up. A failed sample is dropped from the data and counted in the record. Each run has a time-out of 900 s, and its expiry is a failure.

## Bench

`decks/putrail_sizing.spice` is one template for a corner and a mode. The kit is loaded from the lines of its `.lib` section with full paths, which takes about 0.25 s where the `.lib` call takes seconds, and the res and cap corners are swapped in as the sign-off tool does.

| Node | Connection |
|---|---|
| inp | Mid-supply source through 10 kOhm |
| inn | 1e9 H from out, AC source through 1 F |
| out | 10 pF to ground and 100 kOhm to a separate mid-supply source |
| mode | Separate source at mode times VDD |
| ibias | 500 nA from a separate 1.8 V source |

The deck prints the supply current averaged from 250 us to 300 us after a 10 us power-up ramp, with the break inductor altered to a short, and the supply current at the AC operating point. It writes the loop gain into the load to `loop.raw` and the gain into 1 MOhm from 1 mHz to `dcgain.raw`.

The loop gain is taken as L = -v(out)/v(inn), which is positive real at DC. The unity-gain frequency is interpolated on log |L| against log f, and the phase margin is 180 deg plus the unwrapped phase of L there. The DC gain is |L| at the lowest frequency, which must show less than 6 deg of phase.

## Variables and outputs

`space.py` holds the amplifier's part of the flow. Each variable has a range, a linear or log scale, and edits of the form (netlist file, instances, parameter, function of the value). The netlists are copied into each run folder and edited there, so `netlist/` is never changed. A width edit on a MOS written with nf keeps its finger width and rounds the width to whole fingers, so matched devices and the two sides of every ratio stay drawn alike. A MOS width edit also sets ad, as, pd and ps for 0.29 um diffusion with the finger sharing of the kit's xschem symbols.

| Variable | Range | Instances |
|---|---|---|
| input_w | 100 um to 300 um | XMP1, XMP2 (XMP5 at 2 times, XMN1 and XMN2 at 0.4 times) |
| input_l | 0.18 um to 0.35 um | XMP1, XMP2, XMP5 |
| fold_w | 8 um to 40 um | XMBL, XMBR |
| output_w | 24 um to 128 um | XMOP (XMON at 0.254 times, replicas XMS1 and XMT1 in proportion) |
| cc | 1.5 pF to 4 pF each | XCCP, XCCN, square MIM at 2 fF/um2 |
| rz | 6 kOhm to 15 kOhm | XRZ, res_high_po_0p69 at 471 ohm/um plus 525 ohm |
| tail_ratio | 4 to 9 master units | XMPT with its cascode XMPTC |
| branch_ratio | 2 to 4.5 master units | XMTL, XMTR with their cascodes |
| classab_ratio | 1.5 to 4 master units | XMSK, XMTK with its cascode (the class-AB stack currents) |

| Output | Corners and modes | Threshold on the CV error |
|---|---|---|
| DC gain into 1 MOhm | tt, ss_hot, both modes | 1 dB |
| Unity-gain frequency | tt, ss_hot, both modes | 3% |
| Phase margin | tt, ss_cold, ss_hot, ff_hot, both modes | 2 deg |
| Supply current | tt, both modes | 2% |

Relative thresholds are applied to the natural log of the figure. The limits are read from `signoff/putrailbuffer.limits.toml`, and so are the corners.

## Tests

`python3 -m pytest tests -k sizing` runs the package's tests in about 30 s on 3 cores. They cover the regression on analytic functions, the search on functions with known minima, the extractors on two-pole responses, the winner choice, the raw reader, the runner on an RC deck, the corner headers against the `.lib` call, the netlist edits, and the whole flow on a behavioural two-stage amplifier (`tests/cases/sizing_toy_netlist`), which is not a model of PutRailBuffer.
