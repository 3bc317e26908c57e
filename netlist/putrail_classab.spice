* PutRailBuffer floating class-AB control
.subckt putrail_classab gp gn vabp vabn vbp vbn vdd vss

* floating pair
* XMAP and XMS2 sit at L 0.18, where drain bias moves Vsg by a fifth of what it
* does at L 0.15, so the pair tracks its diode replica at ff_hot. XMAP has nine
* fingers to XMS2's eight, which raises the output current by an eighth to hold
* the slow UGF at ss_hot.
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8 w=36 l=0.18 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMAN gp vabn gn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS stack, output replica (6 of its 52 fingers) over floating replica
XMS1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* eight fingers, twice the old width, win back the 0.07 V that L 0.18 adds at ss_cold
XMS2 vabp vabp s1 s1 sky130_fd_pr__pfet_01v8 w=32 l=0.18 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMSK vabp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* NMOS stack, output replica (one of its eight fingers) over floating replica
XMT1 t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMT2 vabn vabn t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTK ztk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMTKC vabn vbp ztk vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
.ends putrail_classab
