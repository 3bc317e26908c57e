PutRailBuffer branch currents

.param mode=0

xdut inp out out mode ibias vdd 0 putrail

* Supplies ramped from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* Bias current from its own supply
vbiassupply biassupply 0 1.8
ibias biassupply ibias 500n

* Mode pin
vmode modesource 0 pwl(0 0 10u {mode*vdd})
rmode modesource mode 1k

* Input at mid-supply
vin source 0 pwl(0 0 10u {vdd/2})
rin source inp 10k

* ADC load
cload out 0 10p
rload out mid 100k

.control
set num_threads=1

* Save the current of every device that VDD feeds
save i(vdd)
+ @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmud.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpq.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xmtl.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsum.xmtr.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xmkd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsum.xmkl.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsum.xmkr.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xab.xms1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xab.xmtk.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8[id]
tran 1u 600u 0 1u

* Check that the supply current has settled
let last = length(time) - 1
let idd = -i(vdd)
let idd_before = 1e30
meas tran idd_before find idd at=500u
if idd_before >= 1e30
  echo branches: supply current not measured
  quit 1
end
if abs(idd[last] - idd_before) > 0.01 * abs(idd[last]) + 10n
  echo branches: supply current has not settled
  quit 1
end

* Add up the devices of each branch
let bias = abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[id])
let bias = bias + abs(@m.xdut.xbias.xmud.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id])
let bias = bias + abs(@m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xmpq.msky130_fd_pr__pfet_01v8[id])
let tail = abs(@m.xdut.xin.xmpt.msky130_fd_pr__pfet_01v8[id])
let fold = abs(@m.xdut.xsum.xmtl.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsum.xmtr.msky130_fd_pr__pfet_01v8[id])
let tracking = abs(@m.xdut.xsum.xmkd.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xsum.xmkl.msky130_fd_pr__pfet_01v8[id])
let tracking = tracking + abs(@m.xdut.xsum.xmkr.msky130_fd_pr__pfet_01v8[id])
let classab = abs(@m.xdut.xab.xms1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xab.xmtk.msky130_fd_pr__pfet_01v8[id])
let output = abs(@m.xdut.xout.xmop.msky130_fd_pr__pfet_01v8[id])

* Print each branch at the end of the run
let bias_ua = bias[last] * 1e6
let tail_ua = tail[last] * 1e6
let fold_ua = fold[last] * 1e6
let tracking_ua = tracking[last] * 1e6
let classab_ua = classab[last] * 1e6
let output_ua = output[last] * 1e6
let idd_ua = idd[last] * 1e6
let rest_ua = idd_ua - bias_ua - tail_ua - fold_ua - tracking_ua - classab_ua - output_ua
echo bias_ua = $&bias_ua
echo tail_ua = $&tail_ua
echo fold_ua = $&fold_ua
echo tracking_ua = $&tracking_ua
echo classab_ua = $&classab_ua
echo output_ua = $&output_ua
echo rest_ua = $&rest_ua
echo idd_ua = $&idd_ua
.endc

.end
