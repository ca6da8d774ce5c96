* bench_c2_leak.sp
* ----------------------------------------------------------------------
* Leakage and capacitance of the unkept C2 node
* ----------------------------------------------------------------------

* supplies
vdd   vdd   0  {vdd}
vss   vss   0  0
vhigh high  0  {vdd}

* the four holds of c2_hold, n forced by vf1 to vf4
xc1  vss   high  n1  vdd  vss  C2_UNKEPT_CORE
xc2  high  vss   n2  vdd  vss  C2_UNKEPT_CORE
xc3  high  vss   n3  vdd  vss  C2_UNKEPT_CORE
xc4  vss   high  n4  vdd  vss  C2_UNKEPT_CORE
vf1  n1  vss   0  ac 1
vf2  n2  vss   0  ac 1
vf3  n3  high  0  ac 1
vf4  n4  high  0  ac 1

.control
* node capacitance at the rail, from the 1 MHz admittance
op
ac lin 1 1meg 1meg
let cap1 = -imag(vf1#branch) / (2 * pi * 1meg)
let cap2 = -imag(vf2#branch) / (2 * pi * 1meg)
let cap3 = -imag(vf3#branch) / (2 * pi * 1meg)
let cap4 = -imag(vf4#branch) / (2 * pi * 1meg)
print cap1 cap2 cap3 cap4

* current into n, 0 to 1 V away from the rail
dc vf1 0 1 0.01
wrdata leak1.txt i(vf1)
dc vf2 0 1 0.01
wrdata leak2.txt i(vf2)
dc vf3 0 -1 -0.01
wrdata leak3.txt i(vf3)
dc vf4 0 -1 -0.01
wrdata leak4.txt i(vf4)
.endc

.end
