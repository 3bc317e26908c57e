# PutRailBuffer

PutRailBuffer is a rail-to-rail input and output class-AB operational amplifier on SKY130 for a wearable biosignal chip. It buffers the electrode front end into the 10 pF sampling capacitor of a SAR ADC, in a slow mode (8 uA, 150 kHz) for ECG and temperature channels and a fast mode (40 uA, 0.8 MHz) for optical pulse channels. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po and is specified from 1.62 V to 1.98 V over 0 C to 70 C.

Complementary input pairs share one tail, and a current switch hands the tail from the P pair to the N pair as the common mode rises, so the input transconductance stays nearly constant. A folded-cascode stage sums both pairs into one branch that holds a floating class-AB control, which drives a common-source output pair with Miller compensation and one zero resistor. Every device runs in weak or moderate inversion, so the UGF follows the bias current, and the mode pin scales the master current by 6 through one switched leg of the bias mirror, so every stage current follows it. A bias-presence detector holds both output devices and the floating class-AB pair off while no current flows into ibias, so removing the bias powers the amplifier down to a few nanoamps, and it starts again when the bias returns. The topology follows "A Compact Power-Efficient 3 V CMOS Rail-to-Rail Input/Output Operational Amplifier for VLSI Cell Libraries" (IEEE Journal of Solid-State Circuits, 1994) and the class-AB control of "A Quad CMOS Single-Supply Op Amp with Rail-to-Rail Output Swing" (IEEE Journal of Solid-State Circuits, 1986).

```
 ibias --->+--------------+  vbp vbpc vbn vbnc vref
 mode  --->| putrail_bias |---------+-----------------+-------------------+
           +--------------+         |                 |                   |
 inp --->+---------------+ fold +---v-------------+ gp,gn +--------------v--+ gp,gn +----------------+
 inn --->| putrail_input |----->| putrail_summing |<----->| putrail_classab |------>| putrail_output |---> out
         +---------------+ nsw  +-----------------+       +-----------------+       +----------------+
                                                            ^ gp gn vabp vabn        Ccp, Ccn, Rz to out
 ibias --->+-----------------+  holds them off without bias |
           | putrail_biasdet |------------------------------+
           +-----------------+
```

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Non-inverting and inverting inputs, 0 V to VDD |
| out | output | Class-AB output into 10 pF with 100 kOhm to mid-supply |
| mode | input | Static, low for slow mode, high for fast mode |
| ibias | input | 500 nA sunk into the IP from the chip's reference, outside VDD's current. No current powers the amplifier down |
| vdd, vss | supply | 1.62 V to 1.98 V |

The subcircuit `putrail` has the port order `inp inn out mode ibias vdd vss`. Each block is one hand-written SPICE file under `netlist/`.

## Results

Every figure in the table comes from one run, the sign-off `signoff run signoff/putrailbuffer.toml` that `.ci/run` made in a clean clone of revision 00ffc7b with an empty HOME, which ended SIGNOFF PASS. The table is that run's `spec/table.md`, with a Source column added that gives the netlist and the bench of each row. Later revisions change documents alone. No figure comes from the schematic. Every figure of the transistors comes from the extracted layout (Magic's extraction of `build/gds/putrail.gds`, capacitance only), because the cell carries its layout key. The two model rows compare the Verilog-A model, fitted at each corner and mode by the `model` bench, with the same extracted transistors. The project's own rows hold the amplifier with the input at 0.15 V and at VDD minus 0.15 V, the recovery events starting from fast mode, and the model's phase margin.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Follower tracking error, full-range sine into the load, typical | at most 5 | 0.45892 | mV | tt mode=1 | 0.42207 | 0.45892 | met | extracted, bench `buffer` |
| Follower tracking error, full-range sine into the load | at most 5 | 0.49066 | mV | ss_hot mode=0 | 0.40036 | 0.49066 | met | extracted, bench `buffer` |
| Supply current, slow mode, bias input excluded | at most 8 | 4.7794 | uA | tt mode=0 | 4.7794 | 4.7794 | met | extracted, bench `idle` |
| Supply current, fast mode, bias input excluded | at most 40 | 22.766 | uA | tt mode=1 | 22.766 | 22.766 | met | extracted, bench `idle` |
| Unity-gain frequency into the load, slow mode | at least 150 | 199.75 | kHz | ss_hot mode=0 | 199.75 | 304.09 | met | extracted, bench `loop` |
| Unity-gain frequency into the load, fast mode | at least 800 | 1335.2 | kHz | ss_hot mode=1 | 1335.2 | 1892.7 | met | extracted, bench `loop` |
| Follower phase margin, slow mode | at least 55 | 66.002 | deg | ss_cold mode=0 | 66.002 | 76.635 | met | extracted, bench `loop` |
| Follower phase margin, fast mode | at least 55 | 75.4 | deg | ss_cold mode=1 | 75.4 | 83.97 | met | extracted, bench `loop` |
| DC open-loop gain into 1 MOhm, slow mode | at least 75 | 104.12 | dB | ss_hot mode=0 | 104.12 | 108.33 | met | extracted, bench `dcgain` |
| DC open-loop gain into 1 MOhm, fast mode | at least 75 | 98.247 | dB | ff_hot mode=1 | 98.247 | 107.3 | met | extracted, bench `dcgain` |
| Follower error at 1.62 V, slow mode, 0.15 V to VDD - 0.15 V | at most 5 | 0.018654 | mV | ff_hot mode=0 vdd=1.62 | 0.0099605 | 0.018654 | met | extracted, bench `follow` |
| Untrimmed input offset, sigma of 30 mismatch samples | at most 3 | 1.3716 | mV | ff_hot mode=0, sigma of 30 samples | 1.1504 | 1.3716 | met | extracted, bench `offset` |
| Power-up, rail inputs and mode changes that leave the output stuck | at most 0 | 0 | events | tt | 0 | 0 | met | extracted, bench `recover` |
| Model against transistor unity-gain frequency | at most 15 | 0.66783 | % | ff_hot mode=1 | 0.101 | 0.66783 | met | model against extracted, bench `model` |
| Fast-mode unity-gain frequency across 0 V to VDD input, from its mid-supply value | at most 20 | 27.546 | % | ss_cold mode=1 | 14.205 | 27.546 | missed (stretch) | extracted, bench `cmsweep` |
| Slow-mode input noise at 1 kHz, estimated from .noise | at most 150 | 325.28 | nV/rtHz | ss_hot mode=0 | 289.33 | 325.28 | missed (stretch) | extracted, bench `noise` |
| Supply current, slow mode, input at 0.15 V and VDD - 0.15 V | at most 8 | 3.9764 | uA | tt cm=-1 mode=0 | 3.7798 | 3.9764 | met | extracted, bench `idle` |
| Supply current, fast mode, input at 0.15 V and VDD - 0.15 V | at most 40 | 20.605 | uA | tt cm=1 mode=1 | 17.754 | 20.605 | met | extracted, bench `idle` |
| Unity-gain frequency, slow mode, input at 0.15 V and VDD - 0.15 V | at least 150 | 243.01 | kHz | ss_hot cm=1 mode=0 | 243.01 | 328.06 | met | extracted, bench `loop` |
| Unity-gain frequency, fast mode, input at 0.15 V and VDD - 0.15 V | at least 800 | 1331.9 | kHz | ss_cold cm=-1 mode=1 | 1331.9 | 1979.2 | met | extracted, bench `loop` |
| Follower phase margin, input at 0.15 V and VDD - 0.15 V | at least 55 | 74.587 | deg | ff_hot cm=1 mode=0 | 74.587 | 99.086 | met | extracted, bench `loop` |
| Power-up, rail inputs and mode changes, starting in fast mode | at most 0 | 0 | events | tt mode=1 | 0 | 0 | met | extracted, bench `recover` |
| Model follower phase margin in the specified load | at least 55 | 66.029 | deg | ss_cold mode=0 | 66.029 | 84.98 | met | model against extracted, bench `model` |

The two stretch rows are missed and gate nothing, and `signoff/pending` lists them with their best figures. The planted faults are each caught in the same run. The swapped P pair fails `follower_error` (1469.6 mV at every corner), and the strap across Rz fails `model_pm` in fast mode at ss_cold (47.0 deg), tt and ss_hot. The figures of the schematic, the extracted figures beside them and the runs at the crossings of the specification's ranges are in `doc/design_notes.rst`.

The datasheet of both modes, with its curves and the figures that no row covers (slew rate, swing, settling of the sampling capacitor, noise over the ECG band, CMRR, PSRR and the current of each branch), is [`doc/datasheet.md`](doc/datasheet.md).

## Model

`model/putrail.va` is a Verilog-A model of the amplifier for OpenVAF with its own two-stage Miller structure: gm1 with a tanh limit into R1 and C1, Cc in series with Rz to out, gm2 with go2 into whatever load the deck gives it, softplus clamps to the rails and the quiescent current from vdd. `make model` compiles it into `build/model/putrail.osdi`. The instance parameter `mode` selects the parameter set fitted at tt, and every parameter can also be set on the instance. The `model` bench (`python3 -m modelfit`) fits the parameters from runs of the extracted amplifier at the same corner and mode and compares the model's loop with the transistors'. `doc/datasheet.md` gives the fitted values at every corner and shows how to instantiate the model.

`make record` runs 2 s of a seeded ECG-like input through the follower in slow mode and a sampling switch into the SAR's 10 pF capacitor at 1 kS/s, on the model, and a piece of five conversions on the extracted transistors. The worst held sample is 0.439 mV from the input over the 2 s (at 1148 ms, with the input at 1.49 V). The buffer itself is within 20.2 uV of the input at every sampling instant, and the rest is the switch's charge injection. On the piece, the model's held samples agree with the transistors' within 6.3 uV.

## Layout

`layout/putrail.py` draws the whole amplifier as one flat cell, `putrail`, and `make layout` writes `build/gds/putrail.gds`. Each row holds finger strips of one device type, with every net of the row on a met1 track and the body tap outside the tracks. The N pair and the P pair are common-centroid (AABBBBAA units) with a dummy at each end, the mirrors share one finger width, and the class-AB replicas sit in the strips of the output devices they copy. The nets that leave a row run on met2 slots in the band at the left. The Miller capacitors and Rz sit beside the short rows at the bottom right. The bias detector's NMOS strips end the class-AB row and its PMOS strips end the output PMOS row, one above the other, and its own nets join between the two rows on met2 risers.

| Figure | Value | Run |
|---|---|---|
| Area | 19255 um2 (limit 20000), 138.0 um x 139.5 um | `signoff run signoff/putrail_layout.toml` |
| DRC | zero errors in the kit's KLayout deck and in Magic | same |
| LVS | match (netgen) | same |
| Follower phase margin on the extracted cell | 66.0 deg at worst (ss_cold, slow) | same |
| Common-mode coupling onto bl minus br, and onto tl minus tr | +0.07 fF and -0.14 fF (limit 2 fF each) | `make balance` |

![Layout of putrail](doc/putrail_layout.png)

The picture is written by `doc/layout_image.py` from `build/gds/putrail.gds` (`$PYTHON_EXE doc/layout_image.py`).

## Running the sign-off

You need ngspice 45, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, install the Python packages and run the tests and the sign-off:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs pytest, draws and extracts the layout and checks the coupling balance of the input rows (`make balance`), compiles the model (`make model`, OpenVAF) and then runs `signoff run` on every configuration in `signoff/`: `putrailbuffer.toml` holds every row of the specification on the extracted netlist, and `putrail_layout.toml` judges the drawn cell's DRC, LVS and area. It then prints `signoff/pending`. CI runs the same through `.ci/run`. Four targets run outside CI: `make crossings` runs the crossings of the specification's ranges on the extracted layout (`crossings/putrail_crossings.toml`), `make datasheet` makes the datasheet's runs and curves, `make model-cases` runs the model against the transistors in cases that its fit never sees, and `make record` runs the ECG record on the model. CI took 234 s on 8 cores (see the design notes). While you design, `signoff sim signoff/putrailbuffer.toml BENCH --corner tt` runs one bench at one corner. Every package that the project names is served, so nothing is substituted.

## Sizing

The first working sizes came from the Gaussian process sizing flow in `sizing/` (see `sizing/README.md`). `make size` runs it with uncertainty sampling and `make size-lhs` with Latin hypercube batches for comparison. Both started from 18 Latin hypercube samples and stopped when every output met its cross-validated error threshold, the uncertainty sampling after 58 samples and the Latin hypercube batches after 26. The stopping rule reads the cross-validation error of the samples themselves, and samples chosen at the largest variance lie near the edges of the box, where that error is largest, which is the likely reason the Latin hypercube run ended sooner. On a test function in the package's tests, uncertainty sampling gives the lower error on held-out points at an equal count. The winners differ in the re-simulation: the uncertainty-sampling winner reaches 166 kHz slow at ss_hot and the Latin hypercube winner 154 kHz. The netlists started from the rounded sizes of the uncertainty-sampling winner (`sizing/records/putrail_adaptive_seed1.txt`) and were then changed by hand for the cascoded bias mirror, the drawn fingers, the UGF margin for the layout and the crossings, as the design notes record. The records of both runs are committed under `sizing/records/`.

## Documents

`doc/datasheet.md` is the datasheet of both modes. `doc/design_review.rst` keeps the review of the plan and the run that covers each finding. `doc/design_notes.rst` keeps each design failure met, with its cause and fix, the devices that leave saturation at the corners, the crossings, the bias detector's levels and times, the schematic against the extracted figures and the time of each CI stage.
