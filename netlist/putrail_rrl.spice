* PutRailBuffer ripple-reduction loop
.subckt putrail_rrl out inp tl tr p1 p1b p2 p2b run runb mode ibias vref vdd vss

* sense capacitors, 0.5 pF each against about 40 fF of pair gate
XCSA out sa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCSB inp sb sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* gate bias from vref through pseudo-resistors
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
* which gives a gain near 9 with its pole far above fch.
XDA pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XDB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XXA pa pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XXB pb pa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* coupling to the transconductor, 0.5 pF against its 0.1 pF of gate, which removes the
* preamplifier's offset
XKA pa ga sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XKB pb gb sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRC1 ga ga vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRC2 vref vref ga ga sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD1 gb gb vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD2 vref vref gb gb sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transconductor tail, ibias copy of 20 nA, which makes up the gain that the window takes
XTT1 tt ibias ytt vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.05 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTT2 ytt ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transconductor pair, large for matching because its offset ramps c1 - c2 each half period
* Its small tail sets the loop's time constant on 5 pF.
XTA oa ga tt vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTB ob gb tt vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* transconductor loads, copies of the common-mode diode, large for matching
* Their mismatch is a current after CH4 that steps c1 - c2 in each window, and
* it adds an offset at out unless the window is centred in the half period.
XLA oa pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6
XLB ob pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6

* common-mode feedback, holds oa and ob at the level of pg, tail as the transconductor's
* It senses oa and ob rather than c1 and c2, so that it still holds them
* while the integrator is open.
XCT1 ct ibias yct vss sky130_fd_pr__nfet_01v8 w=0.84 l=1.05 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCT2 yct ibias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8.4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCA vdd oa ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCB vdd ob ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR1 pg pg ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCR2 pg pg ct vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=8 ad=1.16 as=1.45 pd=9.16 ps=11.6

* demodulator, minimum switches because oa and ob swap sides each phase
XCH4 oa ob ha hb p1 p1b p2 p2b vdd vss putrail_chopper wn=0.42 wp=0.42 fn=1 fp=1

* hold switches, closed only in the window, NMOS because c1 and c2 sit near
* 0.95 V, below the PMOS threshold
XHA ha run c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB hb run c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHS ha runb hb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrator, 5 pF each side
XCI1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCI2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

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
