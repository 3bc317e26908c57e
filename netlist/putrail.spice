* PutRailBuffer
.subckt putrail inp inn out mode ibias vdd vss
XBIAS ibias mode vbp vbpc vbn vbnc vref vdd vss putrail_bias
XIN inp inn tl tr bl br nsw vbp vref vdd vss putrail_input
XSUM tl tr bl br nsw gp gn vbp vbpc vbnc vabp vabn vdd vss putrail_summing
XAB gp gn vabp vabn vbp vbn vdd vss putrail_classab
XOUT gp gn out vdd vss putrail_output

* estimated wire loads, removed once the layout exists
CWTL tl vss 10f
CWTR tr vss 10f
CWBL bl vss 10f
CWBR br vss 10f
CWGP gp vss 15f
CWGN gn vss 15f
CWOUT out vss 20f
.ends putrail
