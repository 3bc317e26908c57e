* SAR sampling front end
.subckt putrail_sampler in hold sample sample_b reset vcm vdd vss

* transmission gate, sized for about 2 kOhm on into the 10 pF array
XSN in sample hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSP in sample_b hold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* top plate returned to the common mode during the conversion
XRN hold reset vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling array
XCS hold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends putrail_sampler
