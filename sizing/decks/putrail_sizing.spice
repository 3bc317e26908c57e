* PutRailBuffer sizing bench: idle current, follower loop gain and DC gain
@HEADER@
@NETLISTS@
.param mode=@MODE@
.param vmid={vdd/2}
.param ramp=10u

* The sparse solver loses the 1e9 H and 1 F loop break above a few kHz at
* ss_hot and ff_hot, so KLU is used as in the loop bench.
.option klu

* supplies and bias, ramped together for the power-up transient
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vbias vbias 0 1.8
Ibias vbias ibias dc 500n pwl(0 0 {ramp} 500n)
Vmode mode 0 dc {mode*vdd} pwl(0 0 {ramp} {mode*vdd})
Vmid vmid 0 dc {vmid} pwl(0 0 {ramp} {vmid})

* input at mid-supply through 10 kOhm
Vin vin 0 dc {vmid} pwl(0 0 {ramp} {vmid})
Rin vin inp 10k

* load
Cload out 0 10p
Rload out vmid 100k

* loop broken at inn
Lbreak out inn 1e9
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

Xamp inp inn out mode ibias vdd 0 putrail

.control
set num_threads=1
save vdd#branch out inn

* The break inductor and the injection capacitor hold the loop open in a
* transient, so they are altered to a short and an open for the power-up.
alter lbreak = 1e-9
alter cinject = 1e-18
tran 0.2u 300u
meas tran idd_average avg i(vdd) from=250u to=300u
let idd_ua = -idd_average*1e6
print idd_ua

* operating point of the AC analyses
alter lbreak = 1e9
alter cinject = 1
op
let idd_op_ua = -i(vdd)*1e6
print idd_op_ua

* loop gain into the load
ac dec 40 1 100meg
write loop.raw v(out) v(inn)

* The 1e9 H inductor would load out with 6 MOhm at 1 mHz, so it is raised to
* 1e12 H for the DC gain sweep into 1 MOhm.
alter rload = 1meg
alter lbreak = 1e12
ac dec 10 1m 10
write dcgain.raw v(out) v(inn)
.endc

.end
