* PutRailBuffer output stage
.subckt putrail_output gp gn out vdd vss wcc=29.2 lrz=30.7

* output pair, PMOS at L 0.2 because DIBL at 0.15 tripled the idle current with out near a rail
XMOP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=0.2 nf=52 ad=15.08 as=15.66 pd=119.08 ps=123.66
XMON out gn vss vss sky130_fd_pr__nfet_01v8 w=26.4 l=0.5 nf=8 ad=3.828 as=4.785 pd=28.72 ps=35.9

* Miller network, 1.7 pF each and 15 kOhm at the defaults, one zero resistor for both modes
XCCP gp x sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
XCCN gn x sky130_fd_pr__cap_mim_m3_1 w={wcc} l={wcc}
XRZ x out vss sky130_fd_pr__res_high_po_0p69 l={lrz}
.ends putrail_output
