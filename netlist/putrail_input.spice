* PutRailBuffer complementary input pairs
.subckt putrail_input inp inn tl tr bl br nsw vbp vref vdd vss
+ ftail=20

* P tail, five master units (0.5 uA slow, 3 uA fast), self-cascoded
* Four fingers of 4 um make a master unit. ftail must be even, so that
* the source regions stay one more than the drain regions.
XMPT zt vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*ftail} l=4 nf={ftail} ad={0.58*ftail} as={0.58*ftail+1.16} pd={4.29*ftail} ps={4.29*ftail+8.58}
XMPTC ps vbp zt vdd sky130_fd_pr__pfet_01v8 w={4*ftail} l=0.5 nf={ftail} ad={0.58*ftail} as={0.58*ftail+1.16} pd={4.29*ftail} ps={4.29*ftail+8.58}

* P pair, 100 um2 each for offset, bulk on the shared source
XMP1 br inp ps ps sky130_fd_pr__pfet_01v8 w=290 l=0.35 nf=40 ad=42.05 as=44.1525 pd=301.6 ps=316.68
XMP2 bl inn ps ps sky130_fd_pr__pfet_01v8 w=290 l=0.35 nf=40 ad=42.05 as=44.1525 pd=301.6 ps=316.68

* current switch, twice a pair device so the handover is steep
XMP5 nsw vref ps ps sky130_fd_pr__pfet_01v8 w=580 l=0.35 nf=80 ad=84.1 as=86.2025 pd=603.2 ps=618.28

* switch mirror, 1:1 so the N tail equals the P tail
XMN6 nsw nsw vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
XMN7 ns nsw vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74

* N pair, below an inversion coefficient of 0.05 in fast mode
XMN1 tr inp ns vss sky130_fd_pr__nfet_01v8 w=116 l=1 nf=16 ad=16.82 as=18.9225 pd=120.64 ps=135.72
XMN2 tl inn ns vss sky130_fd_pr__nfet_01v8 w=116 l=1 nf=16 ad=16.82 as=18.9225 pd=120.64 ps=135.72
.ends putrail_input
