* PutRailBuffer folded-cascode summing stage
.subckt putrail_summing tl tr bl br tlc trc blc brc nsw gp gn vbp vbpc vbnc vabp vabn vdd vss
+ wcas=8 lcas=0.5 fcas=2 ftop=11 adtop=6.96 astop=6.96 pdtop=51.48 pstop=51.48 wbot=8 lbot=4

* top fold sources, 2.75 master units of branch current, self-cascoded
* Each carries half the tail and a quarter unit, in 4 um fingers.
XMTL ztl vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*ftop} l=4 nf={ftop} ad={adtop} as={astop} pd={pdtop} ps={pstop}
XMTLC tl vbp ztl vdd sky130_fd_pr__pfet_01v8 w={4*ftop} l=0.5 nf={ftop} ad={adtop} as={astop} pd={pdtop} ps={pstop}
XMTR ztr vbp vdd vdd sky130_fd_pr__pfet_01v8 w={4*ftop} l=4 nf={ftop} ad={adtop} as={astop} pd={pdtop} ps={pstop}
XMTRC tr vbp ztr vdd sky130_fd_pr__pfet_01v8 w={4*ftop} l=0.5 nf={ftop} ad={adtop} as={astop} pd={pdtop} ps={pstop}

* N-tail tracking, half the N tail into each top node
XMKT kd nsw vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMKD zkd kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMKDC kd kd zkd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMKL zkl kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMKLC tl kd zkl vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMKR zkr kd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMKRC tr kd zkr vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* top cascodes, sources apart from the fold nodes so that a chopper can sit between them
* The chopped variant passes larger cascodes, because their Vgs mismatch sets the
* fold nodes' voltages, which no chopper sees.
XMCL fa vbpc tlc vdd sky130_fd_pr__pfet_01v8 w={wcas} l={lcas} nf={fcas} ad={0.145*wcas} as={0.29*wcas} pd={wcas+0.29*fcas} ps={2*wcas+0.58*fcas}
XMCR gp vbpc trc vdd sky130_fd_pr__pfet_01v8 w={wcas} l={lcas} nf={fcas} ad={0.145*wcas} as={0.29*wcas} pd={wcas+0.29*fcas} ps={2*wcas+0.58*fcas}

* floating source, holds fa at the level of gp as a copy of XMAP at twice its fingers
XMFP fb vabp fa fa sky130_fd_pr__pfet_01v8 w=72 l=0.18 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8

* bottom cascodes, sources apart as at the top
XMBCL fb vbnc blc vss sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} nf={fcas} ad={0.145*wcas} as={0.29*wcas} pd={wcas+0.29*fcas} ps={2*wcas+0.58*fcas}
XMBCR gn vbnc brc vss sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} nf={fcas} ad={0.145*wcas} as={0.29*wcas} pd={wcas+0.29*fcas} ps={2*wcas+0.58*fcas}

* bottom mirror, diode through the left cascode, IC below 3 in fast mode
XMBL bl fb vss vss sky130_fd_pr__nfet_01v8 w={wbot} l={lbot} nf=2 ad={0.145*wbot} as={0.29*wbot} pd={wbot+0.58} ps={2*wbot+1.16}
XMBR br fb vss vss sky130_fd_pr__nfet_01v8 w={wbot} l={lbot} nf=2 ad={0.145*wbot} as={0.29*wbot} pd={wbot+0.58} ps={2*wbot+1.16}
.ends putrail_summing
