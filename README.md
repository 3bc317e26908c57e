# PutRailBuffer

PutRailBuffer is a rail-to-rail input and output class-AB operational amplifier on SKY130 for a wearable biosignal chip. It buffers the electrode front end into the 10 pF sampling capacitor of a SAR ADC, in a slow mode (8 uA, 150 kHz) for ECG and temperature channels and a fast mode (40 uA, 0.8 MHz) for optical pulse channels. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po and is specified from 1.62 V to 1.98 V over 0 C to 70 C.

Complementary input pairs share one tail, and a current switch hands the tail from the P pair to the N pair as the common mode rises, so the input transconductance stays nearly constant. A folded-cascode stage sums both pairs into one branch that holds a floating class-AB control, which drives a common-source output pair with Miller compensation and one zero resistor. Every device runs in weak or moderate inversion, so the UGF follows the bias current, and the mode pin scales the master current by 6 through one switched leg of the bias mirror, so every stage current follows it. The topology follows "A Compact Power-Efficient 3 V CMOS Rail-to-Rail Input/Output Operational Amplifier for VLSI Cell Libraries" (IEEE Journal of Solid-State Circuits, 1994) and the class-AB control of "A Quad CMOS Single-Supply Op Amp with Rail-to-Rail Output Swing" (IEEE Journal of Solid-State Circuits, 1986).

```
 ibias --->+--------------+  vbp vbpc vbn vbnc vref
 mode  --->| putrail_bias |---------+-----------------+-------------------+
           +--------------+         |                 |                   |
 inp --->+---------------+ fold +---v-------------+ gp,gn +--------------v--+ gp,gn +----------------+
 inn --->| putrail_input |----->| putrail_summing |<----->| putrail_classab |------>| putrail_output |---> out
         +---------------+ nsw  +-----------------+       +-----------------+       +----------------+
                                                                                     Ccp, Ccn, Rz to out
```

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Non-inverting and inverting inputs, 0 V to VDD |
| out | output | Class-AB output into 10 pF with 100 kOhm to mid-supply |
| mode | input | Static, low for slow mode, high for fast mode |
| ibias | input | 500 nA sunk into the IP from the chip's reference, outside VDD's current |
| vdd, vss | supply | 1.62 V to 1.98 V |

The subcircuit `putrail` has the port order `inp inn out mode ibias vdd vss`. Each block is one hand-written SPICE file under `netlist/`.

## Results

The table is `spec/table.md` of the sign-off run `signoff run signoff/putrailbuffer.toml` on this revision, which ended SIGNOFF OPEN. Every figure comes from the schematic (transistors with estimated wire loads), since the layout does not exist yet. The last six rows are the project's own rows, with the input at 0.15 V and at VDD minus 0.15 V and with fast mode as the starting mode of the recovery events.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Follower tracking error, full-range sine into the load, typical | at most 5 | 0.48168 | mV | tt mode=0 | 0.4747 | 0.48168 | met on the schematic |
| Follower tracking error, full-range sine into the load | at most 5 | 0.57794 | mV | ss_hot mode=0 | 0.4364 | 0.57794 | met on the schematic |
| Supply current, slow mode, bias input excluded | at most 8 | 3.6685 | uA | tt mode=0 | 3.6685 | 3.6685 | met on the schematic |
| Supply current, fast mode, bias input excluded | at most 40 | 16.684 | uA | tt mode=1 | 16.684 | 16.684 | met on the schematic |
| Unity-gain frequency into the load, slow mode | at least 150 | 165.89 | kHz | ss_hot mode=0 | 165.89 | 288.24 | met on the schematic |
| Unity-gain frequency into the load, fast mode | at least 800 | 1025.8 | kHz | ss_hot mode=1 | 1025.8 | 1553.3 | met on the schematic |
| Follower phase margin, slow mode | at least 55 | 63.147 | deg | ss_cold mode=0 | 63.147 | 73.529 | met on the schematic |
| Follower phase margin, fast mode | at least 55 | 63.115 | deg | ss_cold mode=1 | 63.115 | 73.001 | met on the schematic |
| DC open-loop gain into 1 MOhm, slow mode | at least 75 | 100.71 | dB | ss_hot mode=0 | 100.71 | 105.07 | met on the schematic |
| DC open-loop gain into 1 MOhm, fast mode | at least 75 | 99.921 | dB | ff_hot mode=1 | 99.921 | 106.55 | met on the schematic |
| Follower error at 1.62 V, slow mode, 0.15 V to VDD - 0.15 V | at most 5 | 0.029911 | mV | ff_hot mode=0 vdd=1.62 | 0.01957 | 0.029911 | met on the schematic |
| Untrimmed input offset, sigma of 30 mismatch samples | at most 3 | 1.2524 | mV | ss_hot mode=0, sigma of 30 samples | 1.0938 | 1.2524 | met on the schematic |
| Power-up, rail inputs and mode changes that leave the output stuck | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| Model against transistor unity-gain frequency | at most 15 |  | % |  |  |  | not measured |
| Fast-mode unity-gain frequency across 0 V to VDD input, from its mid-supply value | at most 20 | 22.471 | % | ss_cold mode=1 | 10.844 | 22.471 | missed on the schematic (stretch) |
| Slow-mode input noise at 1 kHz, estimated from .noise | at most 150 | 375.79 | nV/rtHz | ss_hot mode=0 | 332.72 | 375.79 | missed on the schematic (stretch) |
| Supply current, slow mode, input at 0.15 V and VDD - 0.15 V | at most 8 | 3.3201 | uA | tt cm=1 mode=0 | 2.6917 | 3.3201 | met on the schematic |
| Supply current, fast mode, input at 0.15 V and VDD - 0.15 V | at most 40 | 16.033 | uA | tt cm=1 mode=1 | 11.63 | 16.033 | met on the schematic |
| Unity-gain frequency, slow mode, input at 0.15 V and VDD - 0.15 V | at least 150 | 233.62 | kHz | ss_hot cm=1 mode=0 | 233.62 | 338.98 | met on the schematic |
| Unity-gain frequency, fast mode, input at 0.15 V and VDD - 0.15 V | at least 800 | 1131.9 | kHz | ss_cold cm=-1 mode=1 | 1131.9 | 1719.5 | met on the schematic |
| Follower phase margin, input at 0.15 V and VDD - 0.15 V | at least 55 | 72.136 | deg | ff_hot cm=1 mode=1 | 72.136 | 97.734 | met on the schematic |
| Power-up, rail inputs and mode changes, starting in fast mode | at most 0 | 0 | events | tt mode=1 | 0 | 0 | met on the schematic |

The model row is not measured because the Verilog-A model is not built yet. The two stretch rows are missed and gate nothing. Every open item, with its best figure, is listed in `signoff/pending`.

## Running the sign-off

You need ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, install the Python packages and run the tests and the sign-off:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs pytest and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. CI runs the same through `.ci/run`. While you design, `signoff sim signoff/putrailbuffer.toml BENCH --corner tt` runs one bench at one corner. Every package that the project names is served, so nothing is substituted.

## Sizing

The first working sizes came from the Gaussian process sizing flow in `sizing/` (see `sizing/README.md`). `make size` runs it with uncertainty sampling and `make size-lhs` with Latin hypercube batches for comparison. Both started from 18 Latin hypercube samples and stopped when every output met its cross-validated error threshold, the uncertainty sampling after 58 samples and the Latin hypercube batches after 26. The stopping rule reads the cross-validation error of the samples themselves, and samples chosen at the largest variance lie near the edges of the box, where that error is largest, which is the likely reason the Latin hypercube run ended sooner. On a test function in the package's tests, uncertainty sampling gives the lower error on held-out points at an equal count. The winners differ in the re-simulation: the uncertainty-sampling winner reaches 166 kHz slow at ss_hot and the Latin hypercube winner 154 kHz. The netlists carry the rounded sizes of the uncertainty-sampling winner (`sizing/records/putrail_adaptive_seed1.txt`). The records of both runs are committed under `sizing/records/`.

## Documents

`doc/design_review.rst` keeps the review of the plan and the run that covers each finding. `doc/design_notes.rst` keeps each design failure met, with its cause and fix, and the devices that leave saturation at the corners.
