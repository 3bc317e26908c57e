* PutRailBuffer bias-presence detector
.subckt putrail_biasdet ibias gp gn vabp vabn vdd vss

* leakage reference, mirrored four times onto sense
* XMLK conducts with no bias at all. Its own 45 fF would make sense take
* about 5 ms to move at ss_cold, so its current reaches sense through a
* small PMOS mirror instead (L 1 um, since L 0.15 um PMOS leak up to 1000
* times more at ff_hot).
XMLK leak vss vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XMLD leak leak vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLC sense leak vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=8.58 ps=12.87

* ibias copy, 124 nA to 320 nA against at most 9.6 nA of leakage
* It sits in triode while the bias flows, so it draws only the leakage.
XMCN sense ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first inverter, release high while the bias flows
* The long PMOS puts the trip near 0.65 V, so a loss is seen early. It has no
* hysteresis, because a latch here made the operating point fail at ff_hot
* and fall back to a transient one with the amplifier clamped.
XMSP release sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN release sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second inverter, clamp high while the bias is absent
XMIP clamp release vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN clamp release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output pair and floating pair held off
* Long and narrow, so that their leakage into gp and gn stays in pA.
XMGP gp release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN gn clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVP vabp release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN vabn clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends putrail_biasdet
