* PutRailBuffer bias mirror
.subckt putrail_bias ibias mode vbp vbpc vbn vbnc vref vdd vss

* NMOS legs are self-cascodes: the lower device (2 um fingers at L 4) sets the
* ratio and the upper device (2 um fingers at L 0.5, eight times its W/L) holds
* its drain, so every leg copies the ibias diode at one Vds.

* ibias input, five fingers
XMIA ibias ibias yin vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMIB yin ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

* master leg, slow share, one finger (100 nA)
XMSA vbp ibias ys vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB ys ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* master leg, fast share, five fingers switched in by mode (k = 6)
XMFA fsw ibias yf vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMFB yf ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMSW vbp mode fsw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS master diode, self-cascoded like every copy of vbp
XMPD zpd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPDC vbp vbp zpd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* NMOS master diode
XMPN zpn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPNC vbn vbp zpn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* unswitched legs (100 nA in both modes) for the level references
XMUA vbu ibias yu vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB yu ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUD vbu vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMCA vbpc ibias yc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB yc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode level, starved diode split in two because the kit's longest bins fail at ss
XMPP vbpc vbpc zp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPQ zp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NMOS cascode level, starved diode in two halves
XMPC vbnc vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNC vbnc vbnc zn vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNQ zn vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* current-switch level, one N-pair Vgs plus about 0.15 V
XMPR vref vbu vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMNR vref vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends putrail_bias
