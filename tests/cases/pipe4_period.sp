* pipe4_period.sp
* ----------------------------------------------------------------------
* Four-stage PTDR1 pipeline, period from rising phase edges
* ----------------------------------------------------------------------

* supplies
vhi  vdd 0 {vdd}
vlo  vss 0 0

.csparam half = {vdd/2}

* ----------------------------------------------------------------------
* Pipeline
* ----------------------------------------------------------------------

* Pair of stage k on a1_k, a0_k, its phase on ph_k. A latch passes
* while its D's phase differs from S.

* source, stepping 00 10 11 01 as stage 1 frees it
xsrc   nx_0  a1_0  ph_1  a1_0  a0_0  vdd vss LEDRLAT
xsinv  a0_0  nx_0  vdd vss INV_X1

* stage 1
xlat1  a1_0  a0_0  ph_2  a1_1  a0_1  vdd vss LEDRLAT
xphs1  a1_1  a0_1  ph_1  vdd vss XOR2

* stage 2
xlat2  a1_1  a0_1  ph_3  a1_2  a0_2  vdd vss LEDRLAT
xphs2  a1_2  a0_2  ph_2  vdd vss XOR2

* stage 3
xlat3  a1_2  a0_2  ph_4  a1_3  a0_3  vdd vss LEDRLAT
xphs3  a1_3  a0_3  ph_3  vdd vss XOR2

* sink, released by its own phase
xlat4  a1_3  a0_3  ph_4  a1_4  a0_4  vdd vss LEDRLAT
xphs4  a1_4  a0_4  ph_4  vdd vss XOR2

* empty
.ic v(a1_0)=0 v(a0_0)=0 v(a1_1)=0 v(a0_1)=0 v(a1_2)=0 v(a0_2)=0
.ic v(a1_3)=0 v(a0_3)=0 v(a1_4)=0 v(a0_4)=0

* ----------------------------------------------------------------------
* Period
* ----------------------------------------------------------------------

* Token n sets ph_2 to n mod 2, so rising edge m of ph_2 is token
* 2m - 1: edges 9 and 21 are tokens 17 and 41, six turns of the four
* codes and 24 tokens apart.
.control
tran 10p 72n 0 40p

let first = -1
let last  = -1
meas tran first when v(ph_2)=half rise=9
meas tran last  when v(ph_2)=half rise=21

let period_ns = -1
if (first > 0) and (last > first)
  let period_ns = (last - first) / 24 * 1e9
else
  echo "pipe4_period: stage 2 gave fewer than 21 rising edges"
end
print period_ns
.endc
