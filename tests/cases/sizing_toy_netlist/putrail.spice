* Two-stage Miller amplifier of behavioural transconductors for the sizing tests
* It has the amplifier's ports and uses the kit's MIM capacitor and poly
* resistor, and it is not a model of the amplifier.

.subckt toystage in ref out mode vdd vss gm=10u
* gm into out, 5 times larger in fast mode, saturating past 0.1 V of input
Bgm out vss I = {gm}*(1+4*tanh(10*v(mode)))*0.1*tanh((v(in)-v(ref))/0.1)
* supply current at a gm/Id of 20 per volt
Bsupply vdd vss I = {gm/20}*(1+4*tanh(10*v(mode)))*tanh(5*v(vdd))
.ends toystage

.subckt putrail inp inn out mode ibias vdd vss
Rbias ibias vss 1meg
Emid mid vss vdd vss 0.5

* two inverting stages with the Miller network between them
XIN inp inn n1 mode vdd vss toystage gm=4u
R1 n1 mid 500meg
XOUT n1 mid out mode vdd vss toystage gm=100u
R2 out mid 1meg
XCC n1 x sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
XRZ x out vss sky130_fd_pr__res_high_po_0p69 l=21.18
.ends putrail
