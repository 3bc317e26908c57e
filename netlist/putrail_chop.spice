* PutRailBuffer chopper-stabilised ECG variant
.subckt putrail_chop inp inn out mode clk ibias vdd vss
XBIAS ibias mode vbp vbpc vbn vbnc vref vdd vss putrail_bias
XPH clk p1 p1b p2 p2b clkt clkd vdd vss putrail_phases

* input chopper, wide enough for 4.5 kOhm at ss_cold beside 1.9 pF of pair gates,
* because its resistance sets most of the residual offset
* NMOS of twice the PMOS width, so that their charges at each edge about cancel
* and pump no mean current through the source resistance (70/50 um left -17 uV
* at ff_hot); a narrower PMOS raised the spread over mismatch samples
XCH1 inp inn ip in p1 p1b p2 p2b vdd vss putrail_chopper wn=100 wp=50 fn=20 fp=10
* tail of 6.5 master units for a lower white floor, short of the phase margin's limit
XIN ip in tl tr bl br nsw vbp vref vdd vss putrail_input ftail=26

* fold-node choppers, PMOS doing the work near vdd and NMOS near vss
XCH2 tl tr tlc trc p1 p1b p2 p2b vdd vss putrail_chopper wn=2 wp=8 fn=1 fp=2
XCH3 bl br blc brc p1 p1b p2 p2b vdd vss putrail_chopper wn=4 wp=2 fn=1 fp=1

* summing stage, cascodes of 32 times the area and twice the W/L, because their
* mismatch moves the unchopped fold nodes by an offset of 23 uV sigma at 8 um x 0.5 um
* Top fold sources of 3.5 units carry half the larger tail. The bottom mirror at
* 4 um by 8 um keeps the drawn area and gains phase margin at a lower W/L.
XSUM tl tr bl br tlc trc blc brc nsw gp gn vbp vbpc vbnc vabp vabn vdd vss putrail_summing
+ wcas=64 lcas=2 fcas=16 ftop=14 adtop=8.12 astop=9.28 pdtop=60.06 pstop=68.64 wbot=4 lbot=8
XAB gp gn vabp vabn vbp vbn vdd vss putrail_classab
* Miller capacitors of 2.45 pF, because the wider tail's gm and the large cascodes
* on the fold nodes cost phase margin, most with fast or low-C corners at 0 C and
* 1.62 V (1.9 pF left 48 deg there in fast mode)
* Rz of 19.4 kOhm gives fast mode its margin back without a larger Cc, which
* would take the slow UGF toward 150 kHz at ss_hot
XOUT gp gn out vdd vss putrail_output wcc=35 lrz=40
XDET ibias gp gn vabp vabn vdd vss putrail_biasdet

* ripple-reduction loop, sampled at every edge and moving charge only after it
XSTB p1 p1b p2 p2b clkt clkd mode ibias rst rstb trka trkab trkb trkbb xfer xferb vdd vss putrail_strobes
XRRL out inp tl tr rst rstb trka trkab trkb trkbb xfer xferb mode ibias vref vdd vss putrail_rrl

* estimated wire loads, from the extracted putrail where the net exists there
CWIP ip vss 50f
CWIN in vss 50f
CWINP inp vss 50f
CWINN inn vss 50f
CWTL tl vss 50f
CWTR tr vss 50f
CWTLC tlc vss 50f
CWTRC trc vss 50f
CWBL bl vss 40f
CWBR br vss 40f
CWBLC blc vss 40f
CWBRC brc vss 40f
CWGP gp vss 150f
CWGN gn vss 100f
CWOUT out vss 90f
.ends putrail_chop
