* PutRailBuffer chopper
.subckt putrail_chopper a b ya yb p1 p1b p2 p2b vdd vss wn=2 wp=4 fn=1 fp=1

* straight in p1
XNA ya p1 a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={fn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*fn} ps={2*wn+0.58*fn}
XPA ya p1b a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={fp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*fp} ps={2*wp+0.58*fp}
XNB yb p1 b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={fn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*fn} ps={2*wn+0.58*fn}
XPB yb p1b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={fp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*fp} ps={2*wp+0.58*fp}

* crossed in p2
XNC yb p2 a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={fn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*fn} ps={2*wn+0.58*fn}
XPC yb p2b a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={fp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*fp} ps={2*wp+0.58*fp}
XND ya p2 b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={fn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*fn} ps={2*wn+0.58*fn}
XPD ya p2b b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={fp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58*fp} ps={2*wp+0.58*fp}
.ends putrail_chopper
