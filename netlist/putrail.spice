* PutRailBuffer
.subckt putrail inp inn out mode ibias vdd vss
XBIAS ibias mode vbp vbpc vbn vbnc vref vdd vss putrail_bias
XIN inp inn tl tr bl br nsw vbp vref vdd vss putrail_input
XSUM tl tr bl br tl tr bl br nsw gp gn vbp vbpc vbnc vabp vabn vdd vss putrail_summing
XAB gp gn vabp vabn vbp vbn vdd vss putrail_classab
XOUT gp gn out vdd vss putrail_output
XDET ibias gp gn vabp vabn vdd vss putrail_biasdet

.ends putrail
