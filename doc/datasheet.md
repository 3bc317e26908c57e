# PutRailBuffer datasheet

PutRailBuffer is a rail-to-rail input and output class-AB operational amplifier on SKY130, made to buffer an electrode front end into the 10 pF sampling capacitor of a SAR ADC. It has two speeds, chosen by a static mode pin. Slow mode (mode low) takes 4.6 uA and reaches 258 kHz of unity-gain frequency at tt, for ECG and temperature channels. Fast mode (mode high) takes 23.1 uA and reaches 1.71 MHz, for optical pulse channels. The amplifier is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po alone and needs a 500 nA bias current from the chip's reference. Removing that current powers it down to a few nanoamps.

Complementary input pairs share one tail. A current switch hands the tail from the P pair to the N pair as the input common mode rises, so the input transconductance stays nearly constant from 0 V to VDD. A folded-cascode stage sums both pairs, a floating class-AB control sets the quiescent current of the common-source output pair, and two Miller capacitors of 1.7 pF with one 15 kOhm zero resistor compensate the loop in both modes. The mode pin switches one leg of the bias mirror, which scales its master current by 6, and the stage currents follow it. A bias-presence detector watches the ibias pin and holds both output devices and the floating class-AB pair off while no bias current flows.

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

## Ports

The subcircuit is `putrail`, with the port order `inp inn out mode ibias vdd vss`. You instantiate it with the netlists under `netlist/` (`.include netlist/putrail*.spice`, every file) or with the extracted layout.

| Port | Direction | Description |
|---|---|---|
| inp | input | Non-inverting input, 0 V to VDD |
| inn | input | Inverting input, 0 V to VDD. Tie it to out for a unity-gain buffer |
| out | output | Class-AB output |
| mode | input | Static digital level. Low (vss) selects slow mode and high (vdd) selects fast mode |
| ibias | input | Bias current of 500 nA, sunk into the IP from a reference outside VDD's supply. With no current the amplifier is powered down |
| vdd | supply | Positive supply |
| vss | supply | Ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Bias current into ibias, running | | 500 | | nA |
| Bias current into ibias, powered down | 0 | | | nA |
| Input voltage, inp and inn | 0 | | VDD | V |
| Load capacitance at out | | 10 | | pF |
| Load resistance at out, to mid-supply | | 100 | | kOhm |

Every figure below was taken with the load above and the input fed through 10 kOhm, unless its row names another load. The mode pin was driven through 1 kOhm and was not changed during a measurement unless the row says so. The mode pin may be changed while the amplifier runs (see Recovery from the rails and from mode changes).

## Electrical characteristics

Min and Max are the least and greatest figures over the four sign-off corners below, with the corner in parentheses, and Typ is the figure at tt. Every figure comes from ngspice on the extracted layout (Magic's extraction of `build/gds/putrail.gds`, capacitance only). The behavioral model's own figures are given in its section below.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ss_hot | slow | 1.62 V | 70 C | high |
| ff_hot | fast | 1.98 V | 70 C | low |

The Source column names the run and the bench that made each figure:

- datasheet, BENCH: `signoff run datasheet/putrail_datasheet.toml`, which `make datasheet` runs, bench `bench/BENCH.sp`
- sign-off, BENCH: `signoff run signoff/putrailbuffer.toml`, the sign-off run of revision 1d96753 whose table is in `README.md`

### Supply and gain

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply current, input at mid-supply, ibias excluded | slow | 3.94 (ss_cold) | 4.60 | 5.97 (ff_hot) | uA | extracted, datasheet, idle |
| | fast | 20.0 (ss_cold) | 23.1 | 28.2 (ff_hot) | uA | extracted, datasheet, idle |
| Greatest supply current, input from 0 V to VDD | slow | 4.04 (ss_cold) | 4.70 | 6.14 (ff_hot) | uA | extracted, datasheet, cmcurve |
| | fast | 20.5 (ss_cold) | 23.5 | 28.6 (ff_hot) | uA | extracted, datasheet, cmcurve |
| Supply current with no current into ibias | slow | 0.88 (ss_cold) | 1.09 | 6.42 (ff_hot) | nA | extracted, sign-off, nobias |
| | fast | 1.04 (ss_cold) | 1.27 | 6.56 (ff_hot) | nA | extracted, sign-off, nobias |
| DC open-loop gain into 1 MOhm | slow | 102.4 (ff_hot) | 107.9 | 108.3 (ss_cold) | dB | extracted, datasheet, dcgain |
| | fast | 98.6 (ff_hot) | 104.0 | 107.1 (ss_cold) | dB | extracted, datasheet, dcgain |

The specification holds the supply current at tt alone, to at most 8 uA slow and 40 uA fast. The sign-off also holds it at every corner with the input at 0.15 V, mid-supply and VDD minus 0.15 V (project rows `idd_slow_corners` and `idd_fast_corners`), where the most is 6.29 uA slow (ff_hot, input at 0.15 V) and 28.2 uA fast (ff_hot, mid-supply). In slow mode the output pair's quiescent current rises from 1.83 uA at tt to 3.12 uA at ff_hot (see Branch currents).

### Follower dynamics

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Unity-gain frequency into the load | slow | 198.9 (ss_hot) | 258.2 | 286.3 (ff_hot) | kHz | extracted, datasheet, loop |
| | fast | 1356 (ss_hot) | 1714 | 1812 (ff_hot) | kHz | extracted, datasheet, loop |
| Least unity-gain frequency, input from 0 V to VDD | slow | 194.8 (ss_hot) | 237.1 | 274.7 (ff_hot) | kHz | extracted, datasheet, cmcurve |
| | fast | 1107 (ss_cold) | 1260 | 1411 (ff_hot) | kHz | extracted, datasheet, cmcurve |
| Phase margin of the follower | slow | 66.7 (ss_cold) | 67.9 | 71.2 (ss_hot) | deg | extracted, datasheet, loop |
| | fast | 77.0 (ff_hot) | 77.0 | 82.0 (ss_hot) | deg | extracted, datasheet, loop |
| Slew rate, rising, 20 % to 80 % of 0.15 V to VDD - 0.15 V | slow | 0.091 (ss_cold) | 0.110 | 0.144 (ff_hot) | V/us | extracted, datasheet, step |
| | fast | 0.519 (ss_cold) | 0.636 | 0.766 (ff_hot) | V/us | extracted, datasheet, step |
| Slew rate, falling | slow | 0.090 (ss_cold) | 0.109 | 0.126 (ff_hot) | V/us | extracted, datasheet, step |
| | fast | 0.544 (ss_cold) | 0.654 | 0.741 (ff_hot) | V/us | extracted, datasheet, step |
| Overshoot of a 50 mV step above mid-supply | slow | 0.19 (ss_hot) | 1.56 | 1.56 (tt) | % | extracted, datasheet, step |
| | fast | 0 (ss_hot) | 0 | 0.012 (ff_hot) | % | extracted, datasheet, step |
| Settling of the sampling capacitor to 1/2 LSB of 12 bits, 0.15 V to VDD - 0.15 V | slow | 2.92 (ss_cold) | 2.96 | 3.51 (ss_hot) | us | extracted, datasheet, sample |
| | fast | 0.33 (ss_cold) | 0.46 | 0.46 (tt) | us | extracted, datasheet, sample |
| Settling of the sampling capacitor, VDD - 0.15 V to 0.15 V | slow | 1.95 (ss_hot) | 2.48 | 2.95 (ff_hot) | us | extracted, datasheet, sample |
| | fast | 0.33 (ss_hot) | 0.34 | 0.70 (ff_hot) | us | extracted, datasheet, sample |

### Accuracy and range

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Tracking error, full-range sine into the load (150 Hz slow, 800 Hz fast) | both | 0.417 | 0.428 slow, 0.456 fast | 0.493 (ss_hot, slow) | mV | extracted, sign-off, buffer |
| Static follower error at 1.62 V, 0.15 V to VDD - 0.15 V | slow | 0.0102 | 0.0119 | 0.0171 (ff_hot) | mV | extracted, sign-off, follow |
| Untrimmed input offset, sigma of 30 mismatch samples | slow | | 1.20 | | mV | extracted, datasheet, offset |
| | fast | | 1.00 | | mV | extracted, datasheet, offset |
| The same over the four corners | both | 0.996 | | 1.21 (ss_hot, slow) | mV | extracted, sign-off, offset |
| Output swing, overdriven by 200 mV, above vss | both | 0.66 (ss_cold) | 0.70 | 0.89 (ss_hot) | mV | extracted, datasheet, swing |
| Output swing, overdriven by 200 mV, below vdd | both | 0.36 (ff_hot) | 0.39 | 0.45 (ss_hot) | mV | extracted, datasheet, swing |

The sign-off table gives the least and greatest figures of the tracking and follower errors over both modes and every corner, and no corner for the least. The offset histogram is drawn at tt alone, and the sign-off run holds the offset at every corner.

### Noise and rejection

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input noise, 0.5 Hz to 150 Hz, estimated from .noise | slow | 14.3 (ss_cold) | 14.5 | 15.7 (ss_hot) | uVrms | extracted, datasheet, ecgnoise |
| | fast | 10.9 (ss_cold) | 11.0 | 12.1 (ss_hot) | uVrms | extracted, datasheet, ecgnoise |
| Input noise density at 1 kHz, estimated from .noise | slow | 289 (ss_cold) | 296 | 325 (ss_hot) | nV/rtHz | extracted, sign-off, noise |
| CMRR at 100 Hz | slow | 107.1 (ss_cold) | 125.7 | 126.7 (ff_hot) | dB | extracted, datasheet, cmrr |
| | fast | 91.1 (ss_cold) | 109.2 | 113.0 (ff_hot) | dB | extracted, datasheet, cmrr |
| CMRR at 100 kHz | slow | 49.9 (ss_cold) | 54.3 | 58.3 (ff_hot) | dB | extracted, datasheet, cmrr |
| | fast | 65.6 (ss_cold) | 81.4 | 84.7 (ff_hot) | dB | extracted, datasheet, cmrr |
| PSRR from vdd at 100 Hz | slow | 73.4 (ss_hot) | 75.6 | 75.9 (ff_hot) | dB | extracted, datasheet, psrr |
| | fast | 88.2 (ss_hot) | 90.0 | 90.0 (tt) | dB | extracted, datasheet, psrr |
| PSRR from vdd at 100 kHz | slow | 13.5 (ss_hot) | 15.7 | 16.0 (ff_hot) | dB | extracted, datasheet, psrr |
| | fast | 28.4 (ss_hot) | 30.5 | 30.8 (ff_hot) | dB | extracted, datasheet, psrr |

ngspice's devices are silent in a transient, so every noise figure is an estimate from a .noise analysis of the follower with a noiseless source resistor. The slow-mode density at 1 kHz misses the specification's stretch target of 150 nV/rtHz. Flicker noise dominates the ECG band, and trials with larger device areas point to the bottom mirror, the N pair and the top fold sources as its main sources. Rejection is referred to the input.

The supply rejection falls to about 16 dB at 100 kHz in slow mode, and you should keep the supply of a slow-mode buffer clean above a few kHz. The cause is the Miller capacitor Ccp, which holds gp to out. A ripple on vdd then appears across the source-gate voltage of the output PMOS and drives out directly (at tt, the output PMOS's own source accounts for 0.136 of the 0.159 that reaches out from vdd at 100 kHz), while the loop gain there is only about 8 dB. Miller compensation through a cascode would remove the path, but it would replace the Miller compensation of the specification, so the design keeps it and states the figure.

### Recovery from the rails, from mode changes and from a bias loss

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Return of out to 1/2 LSB of 12 bits at mid-supply after the input sat at 0 V | slow | 10.0 (ff_hot) | 11.3 | 12.4 (ss_cold) | us | extracted, datasheet, step |
| | fast | 2.11 (tt) | 2.11 | 2.33 (ss_hot) | us | extracted, datasheet, step |
| The same after the input sat at VDD | slow | 11.3 (tt) | 11.3 | 11.9 (ss_cold) | us | extracted, datasheet, step |
| | fast | 2.00 (tt) | 2.00 | 2.22 (ss_hot) | us | extracted, datasheet, step |
| Power-ups, rail inputs, mode changes and bias events that leave out stuck | both | 0 | 0 | 0 | events | extracted, sign-off, recover |

A return from a rail takes about as long as a slew of the same size followed by linear settling, so no extra saturation delay is seen. Note that in slow mode out starts to move later after the input leaves VDD than after it leaves 0 V (see the step curves). The recovery events of the sign-off are a power-up in each mode, the input at 0 V and at VDD, each mode change at mid-supply and with the input at a rail, a bias that arrives 200 us after vdd, and a bias removed for 2 ms while the amplifier runs. After each, out is back within 5 mV of the input inside 200 us.

## Power-down

With no current into ibias the amplifier is powered down. The bias-presence detector holds gp and the floating pair's PMOS gate at vdd and gn and the NMOS gate at vss, so both output devices are off and out is released (high impedance), and the load's resistor takes it to mid-supply. When the bias returns, the amplifier starts as it does at power-up. The release and clamp levels come from a slow logarithmic ramp of ibias from 1 pA to 500 nA and back over 20 ms each way, so part of their difference is the ramp's lag. The detection and release times are taken from a step of the full 500 nA off and on again, as the clamp signal crosses mid-supply.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Supply current with no current into ibias, both modes | 0.88 (ss_cold, slow) | 1.09 slow, 1.27 fast | 6.56 (ff_hot, fast) | nA | extracted, sign-off, nobias |
| ibias at which the amplifier releases | 0.094 (ss_cold) | 0.86 | 30.8 (ff_hot) | nA | schematic, datasheet, biasdet |
| ibias below which it clamps again | 0.014 (ss_cold) | 0.66 | 30.5 (ff_hot) | nA | schematic, datasheet, biasdet |
| Time from a bias loss to the clamps | 3.2 (ff_hot) | 75 | 989 (ss_cold) | us | schematic, datasheet, biasdet |
| Time from the bias's return to the release | 0.72 (ss_cold) | 0.73 | 0.94 (ff_hot) | us | schematic, datasheet, biasdet |
| Time from the bias's return until out is within 5 mV of the input, slow mode | 12.1 (tt) | 12.1 | 13.3 (ss_hot) | us | schematic, datasheet, biasdet |
| The same in fast mode | 3.61 (tt) | 3.61 | 3.92 (ss_hot) | us | schematic, datasheet, biasdet |
| Detector current with the bias present | 0.02 (ss_cold) | 0.27 | 12.2 (ff_hot) | nA | schematic, datasheet, biasdet |

The detector's own figures come from the schematic, because the bench reads its internal nodes by their schematic names (`signoff sim datasheet/putrail_datasheet.toml biasdet --schematic`, which `make datasheet` runs). Note that the amplifier stays biased down to about 1 nA into ibias at tt, so a reference that is switched off must sink no current at all, not merely little. Until a loss is seen, the amplifier draws the current of an unbiased output pair, which reached 0.78 mA at ff_hot on the schematic without the detector.

## Branch currents

The table gives the current that each branch takes from vdd with the input at mid-supply, after a power-up transient (bench `branches`, `signoff sim datasheet/putrail_datasheet.toml branches --schematic --at mode=0,1`, which `make datasheet` runs). These figures come from the schematic, because device currents need the schematic's device names. At tt the totals agree with the extracted supply current above within 0.1 %, and at the other corners within 3 %. The Rest row is what the listed branches leave of the total, and is mostly the bias detector's leakage (12 nA at ff_hot). The 500 nA into ibias is not included.

| Branch | Devices | Slow, tt | Fast, tt | Slow, ff_hot | Fast, ff_hot | Unit |
|---|---|---|---|---|---|---|
| Bias mirror legs from vdd | XBIAS.XMPD, XMPN, XMUD, XMPC, XMPR, XMPQ | 0.61 | 1.62 | 0.64 | 1.67 | uA |
| P tail | XIN.XMPT | 0.51 | 3.03 | 0.53 | 3.10 | uA |
| Top fold sources | XSUM.XMTL, XMTR | 0.56 | 3.33 | 0.59 | 3.40 | uA |
| N-tail tracking | XSUM.XMKD, XMKL, XMKR | 0.78 | 4.54 | 0.85 | 4.75 | uA |
| Class-AB stacks | XAB.XMS1, XMTK | 0.31 | 1.82 | 0.33 | 1.89 | uA |
| Output pair, quiescent | XOUT.XMOP | 1.83 | 8.79 | 3.12 | 13.19 | uA |
| Rest | | 0.00 | 0.00 | 0.01 | 0.01 | uA |
| Total from vdd | | 4.60 | 23.14 | 6.08 | 28.00 | uA |

The P tail flows through the P pair or, through the current switch and its mirror, as the N tail, so the N pair takes no current of its own from vdd. At ss_cold the totals are 3.83 uA slow and 20.1 uA fast.

## Curves

Each curve is drawn by `doc/datasheet_plots.py` from the raw files of the datasheet run, on the extracted layout.

Loop gain and phase of the follower, broken at inn, at tt and at ss_cold, the corner of least phase margin in both modes (bench loop):

![Loop gain and phase](datasheet_loop.png)

Follower steps at tt (bench step): the large step from 0.15 V to VDD minus 0.15 V and back, the 50 mV step above mid-supply, and the returns to mid-supply after the input sat at 0 V and at VDD:

![Follower steps](datasheet_step.png)

Supply current and unity-gain frequency against the input common mode at every corner (bench cmcurve). A level shift inside the loop break holds out at mid-supply, so the supply current carries no load current. The steps between 0.3 VDD and 0.5 VDD are the handover from the P pair to the N pair:

![Supply current and UGF against common mode](datasheet_common_mode.png)

Input noise density at every corner, estimated from .noise, with the ECG band shaded (bench ecgnoise):

![Input noise](datasheet_noise.png)

Untrimmed input offset of 30 fixed-seed mismatch samples at tt (bench offset):

![Offset histogram](datasheet_offset.png)

The 10 pF sampling capacitor, precharged to the opposite level, connected to out through a transmission gate (nfet W 4 um, pfet W 8 um, L 0.15 um) at tt, and its error against its final level (bench sample). The horizontal line is 1/2 LSB of 12 bits:

![Sampling-capacitor settling](datasheet_settling.png)

## Behavioral model

`model/putrail.va` stands in for the transistors in long system runs. It is the amplifier's own two-stage Miller structure, with the two gates of the class-AB output kept apart. The input stage is a transconductance gm1 with a tanh limit at imax, followed by a first-order lag for the summing stage. Its current enters the nodes gp and gn, each loaded with half of R1 and C1: the P pair's share goes to gn alone, and above the upper knee half of it reaches gp. A floating conductance gf joins gp and gn as the floating class-AB pair does, half of Cc joins each node to x, and Rz joins x to out. The output PMOS is driven from gp and the NMOS from gn. They share gm2 at mid-supply and follow the output current as a class-AB pair in weak inversion does (isink and isource), so when out sinks the load current, gn carries the loop and gp parts from it. go2 and Cout complete the output, which drives whatever load the deck connects. gm1, the lag and gf move with the input common mode through a logistic step at a knee from each rail (knee_low and knee_high). Softplus clamps hold out within vlow of vss and vhigh of vdd, and iq flows from vdd to vss. Every limit is a continuous function, so the model needs no event or timestep control.

### Instantiating the model

You compile the model with OpenVAF (`make model` writes `build/model/putrail.osdi`) and load it with `pre_osdi build/model/putrail.osdi` in the deck's control block, or with `osdi build/model/putrail.osdi` in `.spiceinit`. The instance name must start with N. The ports are `inp inn out vdd vss`. The model has no ibias or mode pin, and `mode` is an instance parameter (0 slow, 1 fast). A unity-gain buffer in fast mode reads:

```
.model putrail_model putrail
nbuffer inp out out vdd vss putrail_model mode=1
```

Every parameter in the table below is also an instance parameter. One that is left out or set negative takes the value fitted at tt in the selected mode, so a deck at another corner gives that corner's values on the instance line, for example `nbuffer inp out out vdd vss putrail_model mode=0 gm1=7.298u r1=1.084g c1=1.685p cc=3.905p rz=16.58k gm2=66.16u go2=0.928u` and the rest of the ss_cold column. Rz set to 0 joins each half of Cc to out directly. In an AC deck with a loop break of 1 F and 1e12 H, set `.option klu`, because the default sparse solver gave a wrong response with the model's values at ss_cold in fast mode.

### Fitted parameters

The `model` bench of the sign-off (`signoff run signoff/putrailbuffer.toml`, bench `model`, `python3 -m modelfit`) takes every parameter from runs of the extracted amplifier at the same corner and mode, and fits nothing to the loop gain at or above |A| = 3, so the UGF and the phase margin below are predictions. Cc is the kit's MIM capacitance at the corner plus the wiring that the extraction adds across the plates, and Rz is the kit's res_high_po at the corner, one value for both modes, or 0 where the extraction puts both of its terminals on one net. go2, gm2, C1 and Cout come from the output admittance with the input held, and isink and isource from the same admittance with the input 0.3 V from each rail. gm1, the lag, gf and the knees come from the loop gain between |A| = 100 and |A| = 3 at seven input levels (0.3 V, 0.45 V and 0.65 V from each rail, and mid-supply), so the figures at 0.15 V and VDD minus 0.15 V are predictions too. R1 comes from the DC gain, imax from the slew rate, vlow and vhigh from the follower with its input at each rail, and iq from the idle supply current. The values below come from the sign-off run of the README (revision 1d96753), on the extracted layout.

| Parameter | Mode | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| `gm1`, input transconductance, mid-supply | slow | 6.859 | 7.298 | 5.936 | 6.271 | uS |
|  | fast | 38.80 | 139.6 | 34.14 | 35.30 | uS |
| `gm1_low`, near vss | slow | 5.834 | 5.801 | 5.502 | 5.607 | uS |
|  | fast | 26.30 | 26.89 | 27.06 | 25.33 | uS |
| `gm1_high`, near vdd | slow | 7.306 | 7.502 | 6.348 | 6.671 | uS |
|  | fast | 40.04 | 40.40 | 35.57 | 36.82 | uS |
| `lag`, summing-stage lag, mid-supply | slow | 102.5 | 102.2 | 112.0 | 111.3 | ns |
|  | fast | 23.74 | 0 | 25.60 | 25.12 | ns |
| `lag_low`, near vss | slow | 76.98 | 48.77 | 49.71 | 89.04 | ns |
|  | fast | 27.71 | 28.48 | 21.62 | 29.65 | ns |
| `lag_high`, near vdd | slow | 127.7 | 139.6 | 166.5 | 111.2 | ns |
|  | fast | 30.69 | 19.29 | 37.04 | 30.32 | ns |
| `gf`, floating pair between gp and gn, mid-supply | slow | 9.927 | 11.02 | 5.666 | 14.60 | uS |
|  | fast | 25.37 | 0.368 | 9.696 | 35.01 | uS |
| `gf_low`, near vss | slow | 3.130 | 3.585 | 3.192 | 3.462 | uS |
|  | fast | 12.68 | 12.71 | 14.93 | 11.66 | uS |
| `gf_high`, near vdd | slow | 28.85 | 72.01 | 84.34 | 4.047 | uS |
|  | fast | 583.3 | 1.529 | 2446 | 359.4 | uS |
| `knee_low`, common-mode knee above vss | slow | 614.2 | 678.7 | 537.8 | 615.1 | mV |
|  | fast | 616.5 | 791.3 | 606.6 | 559.1 | mV |
| `knee_high`, knee below vdd | slow | 402.1 | 300.0 | 300.0 | 384.2 | mV |
|  | fast | 480.9 | 810.0 | 300.0 | 627.7 | mV |
| `r1`, first-stage resistance, both nodes | slow | 962.4 | 1084 | 869.0 | 471.0 | MOhm |
|  | fast | 96.58 | 130.8 | 135.0 | 60.44 | MOhm |
| `c1`, first-stage capacitance, both nodes | slow | 1449 | 1685 | 672.7 | 1556 | fF |
|  | fast | 428.0 | 418.6 | 433.3 | 451.3 | fF |
| `cc`, Miller capacitance, both halves | slow | 3.484 | 3.905 | 3.905 | 3.085 | pF |
|  | fast | 3.484 | 3.905 | 3.905 | 3.085 | pF |
| `rz`, zero resistance | slow | 14.98 | 16.58 | 17.18 | 13.29 | kOhm |
|  | fast | 14.98 | 16.58 | 17.18 | 13.29 | kOhm |
| `gm2`, output transconductance, mid-supply | slow | 88.91 | 66.16 | 65.30 | 148.8 | uS |
|  | fast | 313.1 | 241.7 | 272.9 | 443.0 | uS |
| `isink`, class-AB current scale, sinking | slow | 2.349 | 1.680 | 2.278 | 3.609 | uA |
|  | fast | 12.85 | 11.65 | 12.25 | 16.21 | uA |
| `isource`, class-AB current scale, sourcing | slow | 3.627 | 2.124 | 3.584 | 8.636 | uA |
|  | fast | 21.70 | 11.43 | 19.80 | 77.10 | uA |
| `go2`, output conductance | slow | 1.353 | 0.928 | 1.093 | 2.027 | uS |
|  | fast | 6.250 | 4.461 | 4.981 | 10.07 | uS |
| `cout`, output capacitance | slow | 85.08 | 5.478 | 105.6 | 243.0 | fF |
|  | fast | 151.5 | 141.9 | 159.1 | 174.2 | fF |
| `imax`, input-stage current limit | slow | 520.0 | 463.1 | 481.2 | 530.4 | nA |
|  | fast | 2613 | 2187 | 2373 | 2906 | nA |
| `vlow`, swing limit above vss | slow | 4.712 | 4.970 | 5.722 | 5.028 | mV |
|  | fast | 1.970 | 1.812 | 2.044 | 2.566 | mV |
| `vhigh`, swing limit below vdd | slow | 1.830 | 1.906 | 2.363 | 1.910 | mV |
|  | fast | 0.914 | 1.075 | 1.110 | 1.104 | mV |
| `iq`, quiescent current | slow | 4.599 | 3.941 | 4.456 | 5.972 | uA |
|  | fast | 23.14 | 19.98 | 22.50 | 28.17 | uA |

Note that the values are effective. At ss_cold in fast mode the fit put both knees within 0.02 V of mid-supply, so the mid-supply values there (gm1 of 140 uS, a lag of zero, gf of 0.37 uS) describe only a narrow band and are not the devices'. The model's figures at that corner still lie within 8.6 % of the transistors'. imax is one value for both edges, so the model slews at the mean of the rising and falling rates.

### Model against the transistors

The figures come from the same `model` runs, with the specified load (10 pF and 100 kOhm to mid-supply) and the loop broken at inn as in the `loop` bench. The sign-off requires the UGF within 15 % at mid-supply (row `model_ugf`) and at both input edges (row `model_ugf_edges`), and the model's phase margin at 55 deg or more (row `model_pm`).

| Figure | Mode | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Transistor UGF, mid-supply | slow | 258.2 | 226.8 | 199.0 | 286.1 | kHz |
|  | fast | 1714 | 1546 | 1356 | 1812 | kHz |
| Model UGF, mid-supply | slow | 253.9 | 221.4 | 195.8 | 279.2 | kHz |
|  | fast | 1656 | 1500 | 1316 | 1731 | kHz |
| Model UGF against the transistors, mid-supply | slow | -1.66 | -2.40 | -1.60 | -2.42 | % |
|  | fast | -3.37 | -2.94 | -2.95 | -4.46 | % |
| The same, input at 0.15 V | slow | +3.49 | -2.08 | -1.30 | +6.61 | % |
|  | fast | +4.61 | +3.69 | +1.73 | +7.73 | % |
| The same, input at VDD - 0.15 V | slow | -3.35 | -4.12 | -1.81 | -3.15 | % |
|  | fast | -6.94 | -8.56 | -4.91 | -5.96 | % |
| Transistor phase margin, mid-supply | slow | 67.9 | 66.7 | 71.2 | 70.7 | deg |
|  | fast | 77.0 | 77.7 | 82.0 | 77.0 | deg |
| Model phase margin, mid-supply | slow | 68.3 | 67.6 | 71.6 | 70.7 | deg |
|  | fast | 78.1 | 78.8 | 82.8 | 78.7 | deg |
| Transistor phase margin, input at 0.15 V | slow | 97.4 | 99.3 | 97.4 | 94.4 | deg |
|  | fast | 97.8 | 98.5 | 99.3 | 95.7 | deg |
| Model phase margin, input at 0.15 V | slow | 98.1 | 101.9 | 100.6 | 95.0 | deg |
|  | fast | 95.0 | 95.2 | 100.0 | 92.5 | deg |
| Transistor phase margin, input at VDD - 0.15 V | slow | 76.9 | 79.1 | 79.1 | 74.3 | deg |
|  | fast | 79.3 | 85.3 | 84.6 | 72.8 | deg |
| Model phase margin, input at VDD - 0.15 V | slow | 76.9 | 78.5 | 77.6 | 75.4 | deg |
|  | fast | 82.6 | 88.8 | 85.0 | 77.0 | deg |
| Transistor slew rate, mean of both edges | slow | 0.126 | 0.096 | 0.103 | 0.153 | V/us |
|  | fast | 0.709 | 0.525 | 0.573 | 0.895 | V/us |
| Model slew rate | slow | 0.136 | 0.107 | 0.111 | 0.158 | V/us |
|  | fast | 0.737 | 0.550 | 0.597 | 0.915 | V/us |

### Cases the fit never saw

`make model-cases` runs the model and the extracted transistors at tt in a 20 pF and a 50 pF load (with 100 kOhm to mid-supply) and at both input edges (`datasheet/putrail_model_cases.toml`, bench `cases`). The fit sees only the 10 pF load and the seven input levels above.

| Case | Mode | Transistor UGF | Transistor PM | Model UGF | Model PM | UGF error |
|---|---|---|---|---|---|---|
| 20 pF, input at 0.90 V | slow | 244.1 kHz | 58.3 deg | 240.7 kHz | 58.7 deg | -1.4 % |
| 50 pF, input at 0.90 V | slow | 201.0 kHz | 42.0 deg | 199.3 kHz | 42.3 deg | -0.9 % |
| 10 pF, input at 0.15 V | slow | 320.7 kHz | 97.4 deg | 331.8 kHz | 98.1 deg | +3.5 % |
| 10 pF, input at 1.65 V | slow | 323.7 kHz | 76.9 deg | 312.8 kHz | 76.9 deg | -3.4 % |
| 20 pF, input at 0.90 V | fast | 1509 kHz | 63.5 deg | 1477 kHz | 64.4 deg | -2.2 % |
| 50 pF, input at 0.90 V | fast | 1115 kHz | 44.8 deg | 1106 kHz | 45.1 deg | -0.9 % |
| 10 pF, input at 0.15 V | fast | 1486 kHz | 97.8 deg | 1554 kHz | 95.0 deg | +4.6 % |
| 10 pF, input at 1.65 V | fast | 1977 kHz | 79.3 deg | 1839 kHz | 82.6 deg | -6.9 % |

### ECG record on the model

`make record` runs 2 s of a seeded ECG-like input (0.65 V to 1.49 V, seed 1) through 10 kOhm into the follower in slow mode at tt. The follower drives the SAR's 10 pF MIM sampling capacitor through a transmission gate of kit devices, at 1 kS/s with 50 us of acquisition, and the bench compares each held sample with the input at its sampling instant (`record/putrail_record.toml`, bench `record`, on the model). A piece of the same record, conversions 2 to 6, runs on the extracted transistors and on the model (bench `piece`).

| Figure | Value | Run |
|---|---|---|
| Worst held sample against the input, 2 s | 0.414 mV (at 1148 ms, input 1.49 V) | record, model |
| Worst buffer output against the input at the sampling instants, 2 s | 20.5 uV | record, model |
| Worst held sample against the input, conversions 2 to 6 | 0.133 mV transistors, 0.138 mV model | piece, extracted and model |
| Model against transistors, held samples of conversions 2 to 6 | 4.5 uV | piece, extracted and model |
| Buffer output against the input on the piece | 1.33 uV transistors, 2.21 uV model | piece, extracted and model |

The held error is almost all the transmission gate's charge injection, which depends on the signal level (up to 0.13 mV on the piece of conversions 2 to 6, and +0.41 mV at 1.49 V). The buffer contributes tens of microvolts at most, so the record's worst error is set by the switch, not by the amplifier.

## Layout

`layout/putrail.py` draws the whole amplifier as one flat cell, `putrail`, and `make layout` writes `build/gds/putrail.gds`. The cell is clean in the kit's KLayout DRC deck and in Magic, and matches its schematic in netgen LVS (`signoff run signoff/putrail_layout.toml`). The N and P input pairs are common-centroid with a dummy at each end. The Miller capacitors and Rz sit at the bottom right, and the bias detector sits to their left, in the class-AB row and the output PMOS row.

| Figure | Value |
|---|---|
| Area | 19255 um2 |
| Width and height | 138.0 um x 139.5 um |
| Pin layer | met2, one 0.6 um slot pitch |

Every pin is a met2 slot that reaches the edge of the cell in the band at the left. Coordinates are from the cell's origin.

| Pin | Edge | x (um) |
|---|---|---|
| vss | bottom | 1.0 |
| ibias | bottom | 1.6 |
| mode | bottom | 2.2 |
| inp | bottom | 2.8 |
| inn | bottom | 3.4 |
| vdd | top | 4.0 |
| out | top | 4.6 |

![Layout of putrail](putrail_layout.png)

The picture is written by `doc/layout_image.py` from `build/gds/putrail.gds`.

## Reproducing the figures

You need what the sign-off needs (see `README.md`) and matplotlib, which `requirements.txt` lists. Run:

```
make datasheet
```

The target draws the layout, runs `signoff run datasheet/putrail_datasheet.toml -j 2` on the extracted layout, runs the branch currents and the bias detector's bench on the schematic, and then `doc/datasheet_plots.py`, which prints the characteristics and branch tables and writes the PNG files into `doc/`. The detector's figures are read from the printed output of its bench. The run of this datasheet took 5.6 minutes with `DATASHEET_JOBS=5`. Set `DATASHEET_JOBS` to use more cores. CI does not run it, because `datasheet/` is outside `signoff/`. The run's own tables are `build/signoff/putrail_datasheet/spec/table.md` and `values.csv`.
