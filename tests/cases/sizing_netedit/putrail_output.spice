* Miller network for the netlist edit tests
.subckt putrail_output gp out vss
XCC gp x sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRZ x out vss sky130_fd_pr__res_high_po_0p69 l=20
.ends putrail_output
