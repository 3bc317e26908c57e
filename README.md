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

Every figure in the table comes from one run, the sign-off `signoff run signoff/putrailbuffer.toml` that `.ci/run` made in a clean clone of revision 1d96753 with an empty HOME, which ended SIGNOFF PASS. The clean-clone run of revision c416385, after the recovery bench was changed to judge every event with the input at 0.3 VDD or 0.7 VDD, ended SIGNOFF PASS with the same figure in every row. The table is that run's `spec/table.md`, with a Source column added that gives the netlist and the bench of each row. Later revisions change documents and tidy the model bench's code (one raw file read once, one expression shortened), which gave the same model figures at tt in slow mode. No figure comes from the schematic. Every figure of the transistors comes from the extracted layout (Magic's extraction of `build/gds/putrail.gds`, capacitance only), because the cell carries its layout key. The three model rows compare the Verilog-A model, whose parameters the `model` bench takes at each corner and mode from runs of the same extracted transistors, with those transistors. The project's own rows hold the supply current at every corner with the input at 0.15 V, mid-supply and VDD minus 0.15 V, the loop with the input at 0.15 V and VDD minus 0.15 V, the supply current with no current into ibias, the recovery events starting from fast mode, the model's phase margin and the model's UGF at the input edges.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Follower tracking error, full-range sine into the load, typical | at most 5 | 0.45574 | mV | tt mode=1 | 0.42779 | 0.45574 | met | extracted, bench `buffer` |
| Follower tracking error, full-range sine into the load | at most 5 | 0.4927 | mV | ss_hot mode=0 | 0.41669 | 0.4927 | met | extracted, bench `buffer` |
| Supply current, slow mode, bias input excluded | at most 8 | 4.5994 | uA | tt mode=0 | 4.5994 | 4.5994 | met | extracted, bench `idle` |
| Supply current, fast mode, bias input excluded | at most 40 | 23.137 | uA | tt mode=1 | 23.137 | 23.137 | met | extracted, bench `idle` |
| Unity-gain frequency into the load, slow mode | at least 150 | 198.95 | kHz | ss_hot mode=0 | 198.95 | 286.31 | met | extracted, bench `loop` |
| Unity-gain frequency into the load, fast mode | at least 800 | 1356.1 | kHz | ss_hot mode=1 | 1356.1 | 1812 | met | extracted, bench `loop` |
| Follower phase margin, slow mode | at least 55 | 66.722 | deg | ss_cold mode=0 | 66.722 | 71.244 | met | extracted, bench `loop` |
| Follower phase margin, fast mode | at least 55 | 76.958 | deg | ff_hot mode=1 | 76.958 | 82.021 | met | extracted, bench `loop` |
| DC open-loop gain into 1 MOhm, slow mode | at least 75 | 102.42 | dB | ff_hot mode=0 | 102.42 | 108.29 | met | extracted, bench `dcgain` |
| DC open-loop gain into 1 MOhm, fast mode | at least 75 | 98.642 | dB | ff_hot mode=1 | 98.642 | 107.05 | met | extracted, bench `dcgain` |
| Follower error at 1.62 V, slow mode, 0.15 V to VDD - 0.15 V | at most 5 | 0.017082 | mV | ff_hot mode=0 vdd=1.62 | 0.010206 | 0.017082 | met | extracted, bench `follow` |
| Untrimmed input offset, sigma of 30 mismatch samples | at most 3 | 1.2109 | mV | ss_hot mode=0, sigma of 30 samples | 0.99637 | 1.2109 | met | extracted, bench `offset` |
| Power-up, rail inputs and mode changes that leave the output stuck | at most 0 | 0 | events | tt | 0 | 0 | met | extracted, bench `recover` |
| Model against transistor unity-gain frequency | at most 15 | 4.4584 | % | ff_hot mode=1 | 1.5993 | 4.4584 | met | model against extracted, bench `model` |
| Fast-mode unity-gain frequency across 0 V to VDD input, from its mid-supply value | at most 20 | 28.405 | % | ss_cold mode=1 | 14.241 | 28.405 | missed (stretch) | extracted, bench `cmsweep` |
| Slow-mode input noise at 1 kHz, estimated from .noise | at most 150 | 325.27 | nV/rtHz | ss_hot mode=0 | 289.33 | 325.27 | missed (stretch) | extracted, bench `noise` |
| Supply current, slow mode, input at 0.15 V, mid-supply and VDD - 0.15 V | at most 8 | 6.2911 | uA | ff_hot cm=-1 mode=0 | 2.8812 | 6.2911 | met | extracted, bench `idle` |
| Supply current, fast mode, input at 0.15 V, mid-supply and VDD - 0.15 V | at most 40 | 28.169 | uA | ff_hot cm=0 mode=1 | 14.497 | 28.169 | met | extracted, bench `idle` |
| Unity-gain frequency, slow mode, input at 0.15 V and VDD - 0.15 V | at least 150 | 243.04 | kHz | ss_hot cm=1 mode=0 | 243.04 | 334.43 | met | extracted, bench `loop` |
| Unity-gain frequency, fast mode, input at 0.15 V and VDD - 0.15 V | at least 800 | 1360.9 | kHz | ss_cold cm=-1 mode=1 | 1360.9 | 1976.3 | met | extracted, bench `loop` |
| Follower phase margin, input at 0.15 V and VDD - 0.15 V | at least 55 | 72.84 | deg | ff_hot cm=1 mode=1 | 72.84 | 99.315 | met | extracted, bench `loop` |
| Supply current with no current into ibias | at most 100 | 6.5619 | nA | ff_hot mode=1 | 0.87536 | 6.5619 | met | extracted, bench `nobias` |
| Power-up, rail inputs and mode changes, starting in fast mode | at most 0 | 0 | events | tt mode=1 | 0 | 0 | met | extracted, bench `recover` |
| Model follower phase margin in the specified load | at least 55 | 67.618 | deg | ss_cold mode=0 | 67.618 | 82.791 | met | model against extracted, bench `model` |
| Model against transistor unity-gain frequency, input at 0.15 V and VDD - 0.15 V, worse edge | at most 15 | 8.5556 | % | ss_cold mode=1 | 1.811 | 8.5556 | met | model against extracted, bench `model` |

The two stretch rows are missed and gate nothing, and `signoff/pending` lists them with their best figures. The four planted faults are each caught in the run of revision c416385. The swapped P pair fails `follower_error` (1469.6 mV at every corner), the strap across Rz fails `model_pm` in fast mode at ss_cold (49.6 deg) and tt (51.9 deg), the bias detector's PMOS clamps driven from the wrong inverter fail `idd_off` (1240 nA to 5379 nA at every corner), and the detector's ibias copy with its gate on vss, which never releases the clamps, fails `recovery` with 11 stuck events at every corner. The figures of the schematic, the runs at the crossings of the specification's ranges and the bias detector's levels and times are in `doc/design_notes.rst`.

The datasheet of both modes, with its curves and the figures that no row covers (slew rate, swing, settling of the sampling capacitor, noise over the ECG band, CMRR, PSRR, the power-down and the current of each branch), is [`doc/datasheet.md`](doc/datasheet.md).

## Model

`model/putrail.va` is a Verilog-A model of the amplifier for OpenVAF with its own two-stage Miller structure, in which the two gates of the class-AB output stay apart: gm1 with a tanh limit and the summing stage's lag into the nodes gp and gn, which a floating conductance joins as the class-AB pair does, half of Cc from each node through Rz to out, an output PMOS on gp and NMOS on gn that share gm2 as a class-AB pair in weak inversion does, go2 into whatever load the deck gives it, softplus clamps to the rails and the quiescent current from vdd. gm1, the lag and the floating conductance follow the input common mode. `make model` compiles it into `build/model/putrail.osdi`. The instance parameter `mode` selects the parameter set taken at tt, and every parameter can also be set on the instance.

The `model` bench (`python3 -m modelfit`) takes every parameter from runs of the extracted amplifier at the same corner and mode: Rz and Cc from the kit's devices in the netlist, the output stage from the output admittance, and gm1, the lag and the floating conductance from the loop gain above |A| = 3 at seven input levels that leave out both edges. So the UGF and the phase margin at mid-supply and at 0.15 V and VDD minus 0.15 V are predictions. They lie within 4.5 % of the transistors' at mid-supply and within 8.6 % at the edges, and `make model-cases` puts the model within 2.2 % in 20 pF and 50 pF loads at tt, cases that the fit never sees. `doc/datasheet.md` gives the values at every corner and shows how to instantiate the model.

`make record` runs 2 s of a seeded ECG-like input through the follower in slow mode and a sampling switch into the SAR's 10 pF capacitor at 1 kS/s, on the model, and a piece of five conversions on the extracted transistors. The worst held sample is 0.414 mV from the input over the 2 s (at 1148 ms, with the input at 1.49 V). The buffer itself is within 20.5 uV of the input at every sampling instant, and the rest is the switch's charge injection. On the piece, the model's held samples agree with the transistors' within 4.5 uV.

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

## Chopper-stabilised ECG variant

`putrail_chop` is the same amplifier with its input stage chopped from a chip clock, for the ECG channel. CH1 swaps the inputs ahead of both pairs, CH2 swaps the top fold nodes (tl, tr) against the top cascodes' sources and CH3 swaps the bottom fold nodes (bl, br) against the bottom cascodes' sources, so the pairs, the top fold sources, the N-tail copies and the bottom mirror all have their offset and 1/f noise moved to the chopping frequency. A ripple-reduction loop nulls the ripple that the chopped offset leaves on out by sinking a correcting current from tl and tr, where the offset is DC. The correction is zero in fast mode. The variant reuses the block files of `putrail` with a wider tail (6.5 master units), top fold sources of 3.5 units, a bottom mirror of 4 um by 8 um, Miller capacitors of 2.45 pF with a zero resistor of 19.4 kOhm, and larger cascodes (64 um by 2 um), whose mismatch is not chopped.

The ripple loop is sampled at the clk edges. At each edge the sense nodes, coupled to out and inp through 0.5 pF, are shorted for about 30 ns before the choppers move, and two preamplifier stages (the second coupled through 0.25 pF and shorted at the same time) amplify the change of out against inp since the last edge. Its output is held at the edge with the polarity of the phase that ends, and in a transfer pulse of about 2.5 us after each edge a 10 nA transconductor moves charge from that held sample into a 5 pF integrator between c1 and c2, which drives the correction pair. Outside the pulses the integrator is isolated, so a stopped clock moves no charge. Nothing in the sense chain holds a difference for longer than one half period, so the loop settles by itself: 1 ms after clk starts from a power-up in which the input rises with the supply, with an offset of about three sigma, the ripple left on out is at most 102 uV peak to peak at every corner (`chop_startup_ripple` below). With the input held at mid-supply before the supply rises, the loop fails to settle at ss_cold with mismatch, and the ripple is still above 220 uV 2.5 ms after clk starts.

```
 clk --->+----------------+ p1 p1b p2 p2b (non-overlapping), clkt, clkd
         | putrail_phases |------+-------------+------------+-------------------+
         +----------------+      |             |            |                   |
 inp --->+-----+ ip,in +---------v-----+ tl,tr +v----+ tlc,trc +----------------+ gp,gn
 inn --->| CH1 |------>| putrail_input |------>| CH2 |-------->|                |-------> classab, output ---> out
         +-----+       |               | bl,br +-----+ blc,brc | putrail_summing|                             |
                       |               |------>| CH3 |-------->|                |                             |
                       +---------------+       +-----+         +----------------+                             |
        +-----------------+ rst, tracks, xfer +-------------+ correction into tl, tr                          |
        | putrail_strobes |------------------>| putrail_rrl |<---------- senses out against inp --------------+
        +-----------------+                   +-------------+
```

| Port | Direction | Description |
|---|---|---|
| inp, inn, out, mode, ibias, vdd, vss | as `putrail` | |
| clk | input | Chopping clock, 0 V to VDD, 25 kHz. Held at either level, the choppers stand still |

The subcircuit `putrail_chop` has the port order `inp inn out mode clk ibias vdd vss`. Its blocks are `putrail_chopper` (four transmission gates, sized by parameters for each node), `putrail_phases`, `putrail_strobes` and `putrail_rrl`.

### Clock and SAR timing

The variant is designed for clk at 25 kHz. In slow mode the clock must run, and in fast mode it is held at either level. The rules below keep the SAR's kicks out of the ripple loop.

| Rule | Value |
|---|---|
| Conversions | synchronous with clk, a conversion period of an odd number of half chop periods (for example 49 half periods, 980 us, near 1 kS/s), so that consecutive sampling instants fall in opposite phases |
| Tracking | from 6 us to 14 us after a clk edge, sampling at 14 us |
| Loop's transfer pulse | ends 2.1 us to 4.5 us after an edge over the corners at 1.62 V and 1.98 V (latest at ss_hot and 1.98 V), so tracking starts at least 1.5 us later (`chop_timing` below) |
| Loop's sampling instant | the next clk edge, 6 us after the SAR samples, by which time out has recovered from the kick |

### Results

The table is `spec/table.md` of `signoff run signoff/putrail_chop.toml` that `.ci/run` made in a clean clone of revision 982460f with an empty HOME, with a Source column, the netlist and the bench of each row as in the main table, added by `doc/variant_table.py` (`python3 doc/variant_table.py build/signoff/putrail_chop/spec/table.md`). Every figure is from the variant's schematic, with junction areas and estimated wire loads, at every corner (tt, ss_cold, ss_hot and ff_hot). The offset and ripple rows run 30 mismatch samples at tt and 10 at each other corner. Every transient bench starts from power-up with clk running and the input rising with the supply, or from the operating point that the circuit leaves, and judges after the loop has settled by itself; none that judges the loop presets or forces a node of it. The layout, the model and the datasheet section of the variant come later. The noise rows are estimates: ngspice has no periodic noise analysis, so `chopnoise` folds the .noise spectrum of the variant with its choppers standing in p1 as an ideal square-wave chopper folds it, (8 / pi^2) times the sum over odd n of S(n fch + f) / n^2. Only the devices between the choppers are folded, and every other device is added as it stands. The noise bench first runs the ripple loop for 0.8 ms from power-up with the clock running, and then holds the integrator at the levels that the loop settled to (the mean of its last five periods) for the .noise operating point, since a standing clock leaves c1 and c2 floating.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Supply current, slow mode, chopping, bias and clock sources excluded | at most 8 | 6.6586 | uA | ff_hot mode=0 | 4.4444 | 6.6586 | met on the schematic | schematic, bench `chop_idle` |
| Supply current, fast mode, clk held high, bias and clock sources excluded | at most 40 | 29.088 | uA | ff_hot mode=1 | 22.017 | 29.088 | met on the schematic | schematic, bench `chop_idle` |
| Unity-gain frequency into the load, slow mode, choppers standing in p1 and in p2 | at least 150 | 173.41 | kHz | ss_hot mode=0 phase=0 | 173.41 | 267.15 | met on the schematic | schematic, bench `chop_loop` |
| Unity-gain frequency into the load, fast mode, clk held in either level | at least 800 | 1477.2 | kHz | ss_hot mode=1 phase=0 | 1477.2 | 1877.4 | met on the schematic | schematic, bench `chop_loop` |
| Follower phase margin, choppers standing in p1 and in p2 | at least 55 | 66.682 | deg | ss_cold mode=0 phase=0 | 66.682 | 86.082 | met on the schematic | schematic, bench `chop_loop` |
| Slow-mode input noise at 1 kHz, chopping, estimated from the folded standing .noise spectrum | at most 150 | 148.05 | nV/rtHz | ss_hot mode=0 | 119.76 | 148.05 | met on the schematic | schematic, bench `chop_noise` |
| Slow-mode input noise from 0.5 Hz to 150 Hz, chopping, estimated from the folded standing .noise spectrum | at most 2 | 1.8142 | uVrms | ss_hot mode=0 | 1.4685 | 1.8142 | met on the schematic | schematic, bench `chop_noise` |
| Residual input offset, chopping, sigma of 30 mismatch samples at tt | at most 10 | 7.8845 | uV | tt mode=0, sigma of 30 samples | 7.8845 | 7.8845 | met on the schematic | schematic, bench `chop_offset` |
| Residual input offset, chopping, sigma of 10 mismatch samples at each extreme corner | at most 10 | 8.8279 | uV | ff_hot mode=0, sigma of 10 samples | 6.2206 | 8.8279 | met on the schematic | schematic, bench `chop_offset` |
| Residual input offset magnitude, chopping, every one of 30 mismatch samples at tt | at most 30 | 20.836 | uV | tt mode=0 sample 18 | 0.23647 | 20.836 | met on the schematic | schematic, bench `chop_offset` |
| Residual input offset magnitude, chopping, every one of 10 mismatch samples at each extreme corner | at most 30 | 14.422 | uV | ff_hot mode=0 sample 1 | 0.036285 | 14.422 | met on the schematic | schematic, bench `chop_offset` |
| Settled ripple at fch on out, peak to peak, every one of 30 mismatch samples at tt | at most 220 | 92.848 | uV | tt mode=0 sample 12 | 9.3953 | 92.848 | met on the schematic | schematic, bench `chop_offset` |
| Settled ripple at fch on out, peak to peak, every one of 10 mismatch samples at each extreme corner | at most 220 | 159.53 | uV | ss_cold mode=0 sample 3 | 2.4917 | 159.53 | met on the schematic | schematic, bench `chop_offset` |
| Ripple at fch on out 1 ms after clk starts, peak to peak, from power-up in slow mode and from fast mode with clk held | at most 220 | 102.22 | uV | ss_cold event=1 | 33.794 | 102.22 | met on the schematic | schematic, bench `chop_startup` |
| Change of the mean error between 1 ms and 2 ms after clk starts, from power-up in slow mode and from fast mode with clk held | at most 10 | 4.2542 | uV | ss_cold event=2 | 0.12134 | 4.2542 | met on the schematic | schematic, bench `chop_startup` |
| Held sample against the input at the SAR's sampling instants, five half periods apart | at most 220 | 81.971 | uV | ss_cold mode=0 | 3.2148 | 81.971 | met on the schematic | schematic, bench `chop_sample` |
| Mean of the held samples over whole pairs against the output without conversions, after the loop settles again | at most 10 | 0.79967 | uV | ss_cold mode=0 | 0.2044 | 0.79967 | met on the schematic | schematic, bench `chop_sample` |
| Drift of the output against the input over 2 ms with clk stopped high and low, offset of about three sigma | at most 10 | 3.8622 | uV | ff_hot level=0 mode=0 | 0.4629 | 3.8622 | met on the schematic | schematic, bench `chop_drift` |
| Least margin from the end of xfer to the start of tracking, and from the end of tracking to the next sampling instant | at least 1 | 1.5311 | us | ss_hot vdd=1.98 | 1.5311 | 3.9042 | met on the schematic | schematic, bench `chop_timing` |
| Half periods in which xfer is high while p1 and p2 are both low | at most 0 | 0 | windows | tt vdd=1.62 | 0 | 0 | met on the schematic | schematic, bench `chop_timing` |
| Power-up, rail inputs, mode changes, bias late and removed, clk starting and stopped, judged away from mid-supply | at most 0 | 0 | events | tt event=1 | 0 | 0 | met on the schematic | schematic, bench `chop_recover` |

Every row is met at every corner, and the sign-off of the variant's configuration passed (SIGNOFF PASS). The offset rows were met only after the input chopper's NMOS was widened to twice its PMOS: at 70 um and 50 um, the ff_hot samples carried a systematic offset of -17 uV that the chopper's charge leaves through the 10 kOhm source, and two of them read 30.6 uV and 35.2 uV against 30 uV. The design notes give the attempts. In the same run `signoff/putrail_chop_cold.toml` read a phase margin of 60.2 deg at worst (slow mode) with ff transistors and low passives at 0 C and 1.62 V, and 64.6 deg at 1.98 V, with clk held at either level (SIGNOFF PASS). `make crossings-chop` passed at its four crossings, and the loop held at all 20 crossings of supply, temperature, transistors and passives, with a phase margin of 60.2 deg at worst with the transistors and passives of the corners (ff with low passives, 1.62 V, 0 C, slow mode) and 59.0 deg with passives against transistors (ss with low passives, 1.62 V, 0 C, slow mode). Two planted faults guard the variant: `tests/faults/chop_bottom_phases_crossed.patch` crosses CH3's phases and fails `chop_recovery`, and `tests/faults/chop_integrator_open.patch` ties off the loop's transfer switches, so that the integrator never moves, and fails `chop_startup_ripple`.

## Running the sign-off

You need ngspice 45, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

On a fresh machine, install the Python packages and run the tests and the sign-off:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs pytest, draws and extracts the layout and checks the coupling balance of the input rows (`make balance`), compiles the model (`make model`, OpenVAF) and then runs `signoff run` on every configuration in `signoff/`: `putrailbuffer.toml` holds every row of the specification on the extracted netlist, `putrail_layout.toml` judges the drawn cell's DRC, LVS and area, and `putrail_chop.toml` holds the chopped variant's rows on its schematic, with `putrail_chop_cold.toml` holding its phase margin with fast transistors at 0 C. The variant's two configurations run beside the other two, which run one after the other because both extract the layout, and each configuration's lines are prefixed with its name. It then prints `signoff/pending`. CI runs the same through `.ci/run`. Five targets run outside CI: `make crossings` runs the crossings of the specification's ranges on the extracted layout (`crossings/putrail_crossings.toml`), `make crossings-chop` runs the chopped variant's shortest benches at its own crossings on the schematic (`crossings/putrail_chop_crossings.toml`) and its loop at every crossing of supply, temperature, transistors and passives (`crossings/putrail_chop_loop_crossings.toml`), `make datasheet` makes the datasheet's runs and curves, `make model-cases` runs the model against the transistors in cases that its fit never sees, and `make record` runs the ECG record on the model. CI took 1923 s (32.1 minutes) on 8 cores in the clean-clone run of revision 982460f, over the 30 minutes that the specification aims at, and most of it is the variant's transient runs at every corner (see the design notes). While you design, `signoff sim signoff/putrailbuffer.toml BENCH --corner tt` runs one bench at one corner. Every package that the project names is served, so nothing is substituted.

## Sizing

The first working sizes came from the Gaussian process sizing flow in `sizing/` (see `sizing/README.md`). `make size` runs it with uncertainty sampling and `make size-lhs` with Latin hypercube batches for comparison. Both started from 18 Latin hypercube samples and stopped when every output met its cross-validated error threshold, the uncertainty sampling after 58 samples and the Latin hypercube batches after 26. The stopping rule reads the cross-validation error of the samples themselves, and samples chosen at the largest variance lie near the edges of the box, where that error is largest, which is the likely reason the Latin hypercube run ended sooner. On a test function in the package's tests, uncertainty sampling gives the lower error on held-out points at an equal count. The winners differ in the re-simulation: the uncertainty-sampling winner reaches 166 kHz slow at ss_hot and the Latin hypercube winner 154 kHz. The netlists started from the rounded sizes of the uncertainty-sampling winner (`sizing/records/putrail_adaptive_seed1.txt`) and were then changed by hand for the cascoded bias mirror, the drawn fingers, the UGF margin for the layout and the crossings, as the design notes record. The records of both runs are committed under `sizing/records/`.

## Documents

`doc/datasheet.md` is the datasheet of both modes. `doc/design_review.rst` keeps the review of the plan and the run that covers each finding. `doc/design_notes.rst` keeps each design failure met, with its cause and fix, the devices that leave saturation at the corners, the crossings, the bias detector's levels and times, the schematic against the extracted figures and the time of each CI stage.
