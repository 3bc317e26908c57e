* RC low-pass for the sizing runner tests
.param r=10k c=1n
Vin in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
R1 in out {r}
C1 out 0 {c}

.control
set num_threads=1
ac dec 50 10 10meg
meas ac f3db when vdb(out)=-3.0103
let f3db_khz = f3db/1e3
print f3db_khz
write rc_ac.raw v(out)
tran 0.5u 60u
meas tran rise trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
let rise_us = rise*1e6
print rise_us
set filetype=ascii
write rc_tran.raw v(in) v(out)
.endc
.end
