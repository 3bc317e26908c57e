* PutRailBuffer chopped variant, ripple loop preset

* Integrator preset, forced on the ripple loop's capacitors until 1 us
* The switches are the testbench's, not the IP's. They place the held
* correction at the common mode of the loop's demodulator outputs, which the
* operating point cannot find while the clock stands and the capacitors float.
bpresetone presetone 0 v=v(xdut.xrrl.ha) + preset/2
bpresettwo presettwo 0 v=v(xdut.xrrl.ha) - preset/2
spresetone presetone xdut.xrrl.c1 presetcontrol 0 presetswitch
spresettwo presettwo xdut.xrrl.c2 presetcontrol 0 presetswitch
vpresetcontrol presetcontrol 0 pwl(0 1 1u 1 1.001u 0)
.model presetswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15
