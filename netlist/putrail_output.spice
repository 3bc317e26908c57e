* PutRailBuffer output stage
.subckt putrail_output gp gn out vdd vss

* output pair, PMOS at L 0.2 because DIBL at 0.15 tripled the idle current with out near a rail
XMOP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.2 nf=39 ad=11.6 as=11.6 pd=91.6 ps=91.6
XMON out gn vss vss sky130_fd_pr__nfet_01v8 w=19.8 l=0.5 nf=6 ad=2.871 as=3.828 pd=21.54 ps=28.72

* Miller network, 1.5 pF each, one 15 kOhm zero resistor for both modes
XCCP gp x sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCCN gn x sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XRZ x out vss sky130_fd_pr__res_high_po_0p69 l=30.7
.ends putrail_output
