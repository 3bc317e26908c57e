* PutRailBuffer ripple-reduction loop
.subckt putrail_rrl out inp tl tr rst rstb trka trkab trkb trkbb xfer xferb mode ibias vref vdd vss

* sense capacitors, 0.5 pF each against about 40 fF of preamplifier gate
XCSA out sa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCSB inp sb sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* sense nodes shorted at every clk edge, before the choppers move
* The preamplifier then sees the change of out against inp since the last
* edge, so its input holds no difference for longer than one half period.
* Only the difference is reset, because a reset to vref would kick inp and
* out by their common-mode error through the sense capacitors. The short is a
* transmission gate, because after a power-up the sense nodes can sit near
* 0.9 V for milliseconds, where an NMOS alone stays off at ss_cold.
XRS sa rst sb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSP sa rstb sb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense common mode from vref through pseudo-resistors
XRA1 sa sa vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRA2 vref vref sa sa sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB1 sb sb vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRB2 vref vref sb sb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preamplifier tail, ibias copy of 100 nA
XST1 st ibias yst vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XST2 yst ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier pair, wide for weak inversion
XSA pb sa st vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XSB pa sb st vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* preamplifier loads, diodes of five fingers against cross-coupled pairs of four
* The cross-coupled devices cancel four fifths of the diodes' conductance,
* which gives a gain near 11 at tt.
XDA pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XDB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XXA pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XXB pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* second stage, coupled through 0.25 pF and shorted with the sense nodes, so
* that the first stage's offset never reaches it
* Its pair and loads are large and its cross-coupled loads weak, because its
* output offset alternates with the held sample's polarity and would step the
* integrator in time with the phases, which the chopped correction turns into
* an offset at out.
XKA pa qa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XKB pb qb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XRQ qa rst qb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRQP qa rstb qb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC1 qa qa vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRC2 vref vref qa qa sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD1 qb qb vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD2 vref vref qb qb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSU1 su ibias ysu vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU2 ysu ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQA rb qa su vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.61
XQB ra qb su vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.61 pd=18.32 ps=20.61
XEA ra ra vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XEB rb rb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XFA ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XFB rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* sample holds, taken at every clk edge with the polarity of the phase that ends
* The second stage's output alternates with the ripple, so swapping its sides
* in p2 gives a held sample of one sign, and the transconductor's own offset
* meets the ripple only through the loop gain.
XCHP hp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* track switches, transmission gates because ra and rb sit near 1 V
XTAN hp trka ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAP hp trkab ra vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAX hn trka rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTAY hn trkab rb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBN hp trkb rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBP hp trkbb rb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBX hn trkb ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTBY hn trkbb ra vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transconductor tail, ibias copy of about 10 nA, which sets the loop gain
XTT1 tt ibias ytt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTT2 ytt ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transconductor pair, large for matching because its offset leaves ripple
XTA oa hp tt vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTB ob hn tt vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* transconductor loads, copies of the common-mode diode
XLA oa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6
XLB ob pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6

* common-mode feedback, holds oa and ob at the level of pg
XCT1 ct ibias yct vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.05 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCT2 yct ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCA vdd oa ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB vdd ob ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR1 pg pg ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR2 pg pg ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6

* transfer switches, closed only in the transfer pulse after each edge
XHA oa xfer c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHAP oa xferb c1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB ob xfer c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHBP ob xferb c2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transconductor outputs shorted between transfers, so that they stay near the common mode
XHS oa xferb ob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHSP oa xfer ob vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator, 5 pF between c1 and c2 in two halves of opposite orientation
* A floating capacitor leaves the common mode light, so the transconductor's
* feedback sets it within the first transfer after power-up.
XCI1 c1 c2 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCI2 c2 c1 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* common-mode capacitors, which keep the switches' charge off the common mode
XCG1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCG2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* correction pair, 80 nA tail switched off in fast mode
* Narrow and long, so it leaves weak inversion and spans about 7 mV at the input.
XGA tr c1 sg vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGB tl c2 sg vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGS sg modeb gt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGT1 gt ibias ygt vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
XGT2 ygt ibias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78

* mode inverter
XMP modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN modeb mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends putrail_rrl
