* Input pair for the netlist edit tests
.subckt putrail_input inp inn tl tr vbp vdd vss
XMTAIL ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN1 tr inp ps ps sky130_fd_pr__pfet_01v8
+ w=4 l=0.25
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 tl inn ps ps sky130_fd_pr__pfet_01v8 W = 4 L=0.25 nf=2 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ fingered
.ends putrail_input
