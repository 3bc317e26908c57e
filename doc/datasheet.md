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
- sign-off, BENCH: `signoff run signoff/putrailbuffer.toml`, the sign-off run of revision 00ffc7b whose table is in `README.md`

### Supply and gain

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply current, input at mid-supply, ibias excluded | slow | 3.94 (ss_cold) | 4.60 | 5.97 (ff_hot) | uA | extracted, datasheet, idle |
| | fast | 20.0 (ss_cold) | 23.1 | 28.2 (ff_hot) | uA | extracted, datasheet, idle |
| Greatest supply current, input from 0 V to VDD | slow | 4.04 (ss_cold) | 4.70 | 6.14 (ff_hot) | uA | extracted, datasheet, cmcurve |
| | fast | 20.5 (ss_cold) | 23.5 | 28.6 (ff_hot) | uA | extracted, datasheet, cmcurve |
| Supply current with no current into ibias | slow | IDDOFF_SLOW | extracted, sign-off, nobias |
| | fast | IDDOFF_FAST | extracted, sign-off, nobias |
| DC open-loop gain into 1 MOhm | slow | 102.4 (ff_hot) | 107.9 | 108.3 (ss_cold) | dB | extracted, datasheet, dcgain |
| | fast | 98.6 (ff_hot) | 104.0 | 107.1 (ss_cold) | dB | extracted, datasheet, dcgain |

The specification holds the supply current at tt alone, to at most 8 uA slow and 40 uA fast. The sign-off also holds it at every corner with the input at 0.15 V, mid-supply and VDD minus 0.15 V (project rows `idd_slow_corners` and `idd_fast_corners`), where the most is IDDMAX_SLOW slow and IDDMAX_FAST fast. In slow mode the output pair's quiescent current rises from 1.83 uA at tt to 3.12 uA at ff_hot (see Branch currents).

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
| Tracking error, full-range sine into the load (150 Hz slow, 800 Hz fast) | both | BUFFER_ROW | mV | extracted, sign-off, buffer |
| Static follower error at 1.62 V, 0.15 V to VDD - 0.15 V | slow | FOLLOW_ROW | mV | extracted, sign-off, follow |
| Untrimmed input offset, sigma of 30 mismatch samples | slow | | 1.20 | | mV | extracted, datasheet, offset |
| | fast | | 1.00 | | mV | extracted, datasheet, offset |
| The same over the four corners | both | OFFSET_ROW | mV | extracted, sign-off, offset |
| Output swing, overdriven by 200 mV, above vss | both | 0.66 (ss_cold) | 0.70 | 0.89 (ss_hot) | mV | extracted, datasheet, swing |
| Output swing, overdriven by 200 mV, below vdd | both | 0.36 (ff_hot) | 0.39 | 0.45 (ss_hot) | mV | extracted, datasheet, swing |

The sign-off table gives the least and greatest figures of the tracking and follower errors over both modes and every corner, and no corner for the least. The offset histogram is drawn at tt alone, and the sign-off run holds the offset at every corner.

### Noise and rejection

| Parameter | Mode | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input noise, 0.5 Hz to 150 Hz, estimated from .noise | slow | 14.3 (ss_cold) | 14.5 | 15.7 (ss_hot) | uVrms | extracted, datasheet, ecgnoise |
| | fast | 10.9 (ss_cold) | 11.0 | 12.1 (ss_hot) | uVrms | extracted, datasheet, ecgnoise |
| Input noise density at 1 kHz, estimated from .noise | slow | NOISE_ROW | nV/rtHz | extracted, sign-off, noise |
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
| Supply current with no current into ibias, both modes | IDDOFF_BOTH | nA | extracted, sign-off, nobias |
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

`model/putrail.va` stands in for the transistors in long system runs. It is the amplifier's own two-stage Miller structure. The input stage is a transconductance gm1 with a tanh limit at imax, loading an internal node with R1 and C1. Cc in series with Rz joins that node to out, and the output stage is gm2 with its conductance go2, driving whatever load the deck connects. Softplus clamps hold out within vlow of vss and vhigh of vdd, and iq flows from vdd to vss. Every limit is a continuous function, so the model needs no event or timestep control.

### Instantiating the model

You compile the model with OpenVAF (`make model` writes `build/model/putrail.osdi`) and load it with `pre_osdi build/model/putrail.osdi` in the deck's control block, or with `osdi build/model/putrail.osdi` in `.spiceinit`. The instance name must start with N. The ports are `inp inn out vdd vss`. The model has no ibias or mode pin, and `mode` is an instance parameter (0 slow, 1 fast). A unity-gain buffer in fast mode reads:

```
.model putrail_model putrail
nbuffer inp out out vdd vss putrail_model mode=1
```

Every parameter in the table below is also an instance parameter. One that is left out or set negative takes the value fitted at tt in the selected mode, so a deck at another corner gives that corner's values on the instance line, for example `nbuffer inp out out vdd vss putrail_model mode=0 gm1=7.297u r1=1.386g c1=816.8f cc=3.905p rz=1 gm2=45.33u go2=0.8576u imax=479.1n`. In an AC deck with a loop break of 1 F and 1e12 H, set `.option klu`, because the default sparse solver gave a wrong response with the slow-mode values.

### Fitted parameters

The `model` bench of the sign-off (`signoff run signoff/putrailbuffer.toml`, bench `model`, `python3 -m modelfit`) fits the parameters at each corner and mode from runs of the extracted amplifier. go2 and the product gm1 R1 gm2 come from the DC gain into 1 MOhm and into the specified load, Cc from the kit's MIM capacitors at the corner plus the wiring that the extraction adds, gm1, gm2, C1 and Rz from a least-squares fit of the open-loop gain into the load from |A| = 10 down to 1/2 together with the output admittance, imax from the slew rate, vlow and vhigh from the follower with its input at each rail, and iq from the idle supply current. The values below come from the sign-off run of the README (revision 00ffc7b), on the extracted layout.

| Parameter | Mode | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| `gm1`, input transconductance | slow | 7.17 | 7.30 | 6.16 | 6.80 | uS |
|  | fast | 38.49 | 39.15 | 33.45 | 36.52 | uS |
| `r1`, first-stage resistance | slow | 1697 | 1386 | 1178 | 2209 | MOhm |
|  | fast | 31.58 | 53.67 | 38.83 | 27.5 | MOhm |
| `c1`, first-stage capacitance | slow | 1 | 816.8 | 1 | 1 | fF |
|  | fast | 10450 | 6908 | 11710 | 9255 | fF |
| `cc`, Miller capacitance | slow | 3.484 | 3.905 | 3.905 | 3.085 | pF |
|  | fast | 3.484 | 3.905 | 3.905 | 3.085 | pF |
| `rz`, zero resistance | slow | 0.001 | 0.001 | 0.001 | 0.001 | kOhm |
|  | fast | 11.11 | 10.88 | 11.62 | 11.29 | kOhm |
| `gm2`, output transconductance | slow | 53.2 | 45.3 | 46.9 | 104.0 | uS |
|  | fast | 928.5 | 551.0 | 914.3 | 1302 | uS |
| `go2`, output conductance | slow | 1.483 | 0.858 | 1.119 | 5.102 | uS |
|  | fast | 5.992 | 3.999 | 4.723 | 15.00 | uS |
| `imax`, input-stage current limit | slow | 539 | 479 | 498 | 561 | nA |
|  | fast | 2641 | 2192 | 2380 | 2990 | nA |
| `vlow`, swing limit above vss | slow | 4.77 | 5.03 | 5.78 | 5.34 | mV |
|  | fast | 1.91 | 1.79 | 2.04 | 2.37 | mV |
| `vhigh`, swing limit below vdd | slow | 1.81 | 1.90 | 2.34 | 1.90 | mV |
|  | fast | 0.91 | 1.07 | 1.10 | 1.09 | mV |
| `iq`, quiescent current | slow | 4.78 | 3.84 | 4.50 | 9.54 | uA |
|  | fast | 22.77 | 19.30 | 22.03 | 35.01 | uA |

Note that the values are effective, not the devices'. The model has no pole of the summing stage, so C1 takes up its phase lag in fast mode. In slow mode Rz (15 kOhm drawn) lies close to 1/gm2, which moves the Miller zero far above the UGF, so the loop hardly depends on Rz. The fit then leaves Rz at its lower bound of 1 Ohm and C1 at or near its own bound of 1 fF, and the small right-half-plane zero stands in for the missing lag. imax is one value for both edges, so the model slews at the mean of the rising and falling rates.

### Model against the transistors

Both come from the same `model` runs, with the specified load (10 pF and 100 kOhm to mid-supply) and the loop broken at inn as in the `loop` bench. The sign-off requires the UGF within 15 % (row `model_ugf`) and the model's phase margin at 55 deg or more (row `model_pm`).

| Figure | Mode | tt | ss_cold | ss_hot | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Transistor UGF | slow | 263.3 | 221.8 | 199.8 | 304.1 | kHz |
|  | fast | 1696 | 1484 | 1335 | 1893 | kHz |
| Model UGF | slow | 262.5 | 222.0 | 199.6 | 302.8 | kHz |
|  | fast | 1700 | 1491 | 1337 | 1880 | kHz |
| Model UGF against the transistors | slow | -0.28 | +0.10 | -0.10 | -0.41 | % |
|  | fast | +0.19 | +0.50 | +0.15 | -0.67 | % |
| Transistor phase margin | slow | 69.3 | 66.0 | 71.7 | 76.6 | deg |
|  | fast | 76.8 | 75.4 | 81.3 | 84.0 | deg |
| Model phase margin | slow | 69.5 | 66.0 | 71.8 | 77.7 | deg |
|  | fast | 77.5 | 75.8 | 81.8 | 85.0 | deg |

### ECG record on the model

`make record` runs 2 s of a seeded ECG-like input (0.65 V to 1.49 V, seed 1) through 10 kOhm into the follower in slow mode at tt. The follower drives the SAR's 10 pF MIM sampling capacitor through a transmission gate of kit devices, at 1 kS/s with 50 us of acquisition, and the bench compares each held sample with the input at its sampling instant (`record/putrail_record.toml`, bench `record`, on the model). A piece of the same record, conversions 2 to 6, runs on the extracted transistors and on the model (bench `piece`).

| Figure | Value | Run |
|---|---|---|
| Worst held sample against the input, 2 s | 0.439 mV (at 1148 ms, input 1.49 V) | record, model |
| Worst buffer output against the input at the sampling instants, 2 s | 20.2 uV | record, model |
| Worst held sample against the input, conversions 2 to 6 | 0.133 mV transistors, 0.140 mV model | piece, extracted and model |
| Model against transistors, held samples of conversions 2 to 6 | 6.3 uV | piece, extracted and model |
| Buffer output against the input on the piece | 1.91 uV transistors, 2.01 uV model | piece, extracted and model |

The held error is almost all the transmission gate's charge injection, which depends on the signal level (about -0.13 mV at 0.74 V and +0.43 mV at 1.49 V). The buffer contributes tens of microvolts at most, so the record's worst error is set by the switch, not by the amplifier.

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
