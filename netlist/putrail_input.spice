* PutRailBuffer complementary input pairs
.subckt putrail_input inp inn tl tr bl br nsw vbp vref vdd vss

* P tail, four master units (0.4 uA slow, 2.4 uA fast)
XMPT ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* P pair, 100 um2 each for offset, bulk on the shared source
XMP1 br inp ps ps sky130_fd_pr__pfet_01v8 w=290 l=0.35 ad=84.1 as=84.1 pd=580.58 ps=580.58
XMP2 bl inn ps ps sky130_fd_pr__pfet_01v8 w=290 l=0.35 ad=84.1 as=84.1 pd=580.58 ps=580.58

* current switch, twice a pair device so the handover is steep
XMP5 nsw vref ps ps sky130_fd_pr__pfet_01v8 w=580 l=0.35 ad=168.2 as=168.2 pd=1160.58 ps=1160.58

* switch mirror, 1:1 so the N tail equals the P tail
XMN6 nsw nsw vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN7 ns nsw vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* N pair, below an inversion coefficient of 0.05 in fast mode
XMN1 tr inp ns vss sky130_fd_pr__nfet_01v8 w=116 l=1 ad=33.64 as=33.64 pd=232.58 ps=232.58
XMN2 tl inn ns vss sky130_fd_pr__nfet_01v8 w=116 l=1 ad=33.64 as=33.64 pd=232.58 ps=232.58
.ends putrail_input
