* PutRailBuffer bias mirror
.subckt putrail_bias ibias mode vbp vbpc vbn vbnc vref vdd vss

* ibias input, self-cascoded diode of five 2 um fingers
XMIA ibias ibias yin vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMIB yin ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* master leg, slow share (100 nA), widened for the narrow-finger loss
XMSA vbp ibias ys vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMSB ys ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98

* master leg, fast share, five fingers switched in by mode (k = 6)
XMFA fsw ibias yf vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFB yf ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSW vbp mode fsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS master diode, unit of every scaled current
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS master diode
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* unswitched legs (100 nA in both modes) for the level references
XMUA vbu ibias yu vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMUB yu ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMUD vbu vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCA vbpc ibias yc vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMCB yc ibias vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98

* PMOS cascode level, starved diode split in two because the kit's longest bins fail at ss
XMPP vbpc vbpc zp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPQ zp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode level, starved diode in two halves
XMPC vbnc vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC vbnc vbnc zn vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ zn vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current-switch level, one N-pair Vgs plus about 0.15 V
XMPR vref vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNR vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends putrail_bias
