* PutRailBuffer chopper phases
.subckt putrail_phases clk p1 p1b p2 p2b clkt clkd vdd vss

* input buffer
* Every PMOS is at L 0.25 um, because at L 0.15 um an off PMOS leaks about
* 30 nA per um at ff_hot.
XIAP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIAN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIBP clkt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBN clkt clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch delay, which leaves the ripple loop time to sample and reset
* before the choppers move
XJAP clkm clkt vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJAN clkm clkt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJBP clkd clkm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJBN clkd clkm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XJCP clkdb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJCN clkdb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p1 latch gate, p1 goes high only after p2 has fallen through its delay
XQ1A n1 clkdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1B q1 d2 n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1C q1 clkdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ1D q1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p2 latch gate
XQ2A n2 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2B q2 d1 n2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ2C q2 clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XQ2D q2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* non-overlap delays, long-channel inverter pairs
* L 4 um gives 14 ns of non-overlap at ss_cold and 7 ns at ff_hot.
XD1AP e1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1AN e1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1BP d1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1BN d1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2AP e2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2AN e2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2BP d2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2BN d2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output drivers, sized for the input chopper's gates
XO1AP p1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XO1AN p1b d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1BP p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XO1BN p1 p1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2AP p2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XO2AN p2b d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2BP p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XO2BN p2 p2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends putrail_phases
