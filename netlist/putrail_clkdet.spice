* PutRailBuffer clock-presence detector
.subckt putrail_clkdet p1 p2 ibias run runb vdd vss

* hold reset
* The stack conducts only in the non-overlap gaps, where p1 and p2 are both
* low, so hold is pulled to vdd at every clk edge and never while clk stands
* in either level. 2 um fills hold from 0 V within one 14 ns gap at ss_cold.
XRA reset p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB hold p2 reset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, about 150 fF
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* discharge, 4 nA to 5 nA copied from the ibias diode
* Five devices of L 8 um in series act as one of L 40 um, because the kit's
* model aborts on a narrow NMOS of L 20 um.
XSA hold ibias sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSB sa ibias sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSC sb ibias sc vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSD sc ibias sd vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSE sd ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* level detector, trip 0.6 V to 0.75 V
XIP idle hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN idle hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* regeneration
* Pulls hold down once idle starts to rise, so the slow ramp of hold gives
* one clean edge on run. The reset stack is far stronger and still fills
* hold within the first gap after a restart.
XFB hold idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffers
XOP run idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON run idle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends putrail_clkdet
