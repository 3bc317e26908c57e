* PutRailBuffer floating class-AB control
.subckt putrail_classab gp gn vabp vabn vbp vbn vdd vss

* floating pair
XMAP gn vabp gp gp sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMAN gp vabn gn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS stack, output replica (1/4.3) over floating replica
XMS1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.1 l=0.2 ad=1.769 as=1.769 pd=12.78 ps=12.78
XMS2 vabp vabp s1 s1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSK vabp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS stack, output replica (1/4) over floating replica
XMT1 t1 t1 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMT2 vabn vabn t1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTK vabn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends putrail_classab
