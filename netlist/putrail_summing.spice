* PutRailBuffer folded-cascode summing stage
.subckt putrail_summing tl tr bl br nsw gp gn vbp vbpc vbnc vabp vabn vdd vss

* top fold sources, 2.7 master units of branch current
XMTL tl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=43.5 l=4 ad=12.615 as=12.615 pd=87.58 ps=87.58
XMTR tr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=43.5 l=4 ad=12.615 as=12.615 pd=87.58 ps=87.58

* N-tail tracking, half the N tail into each top node
XMKT kd nsw vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMKD kd kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMKL tl kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMKR tr kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* top cascodes
XMCL fa vbpc tl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR gp vbpc tr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* floating source, holds fa at the level of gp
XMFP fb vabp fa fa sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bottom cascodes
XMBCL fb vbnc bl vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBCR gn vbnc br vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom mirror, diode through the left cascode, IC below 3 in fast mode
XMBL bl fb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBR br fb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends putrail_summing
