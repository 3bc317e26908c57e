* RC low-pass that runs and prints no figure
Vin in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1n

.control
set num_threads=1
ac dec 10 10 10meg
write rc_ac.raw v(out)
.endc
.end
