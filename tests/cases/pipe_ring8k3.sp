* ring8k3.sp
* ----------------------------------------------------------------------
* Closed 8-stage PTDR1 ring of 3 tokens, cycle against its bound
* ----------------------------------------------------------------------
* Written by cilt pipe --stages 8 --ring 3 --bench FILE

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------

* Stage i holds the pair qi_1, qi_0 and its phase pi; its D is stage
* i-1's pair and its S is p(i+1). Three phase steps are odd, so the
* link from stage 8 to stage 1 inverts the phase: stage 1's D is q8_1
* and q8_0 inverted (n8), and stage 8's S is p1 inverted (s8).
* Without the second inverter the ring stops after one token.

* the inverting link
xn8  q8_0  n8  vdd vss INV_X1
xs8  p1    s8  vdd vss INV_X1

* stages
xl1  q8_1  n8  p2  q1_1  q1_0  vdd vss LEDRLAT
xp1  q1_1  q1_0  p1  vdd vss XOR2

xl2  q1_1  q1_0  p3  q2_1  q2_0  vdd vss LEDRLAT
xp2  q2_1  q2_0  p2  vdd vss XOR2

xl3  q2_1  q2_0  p4  q3_1  q3_0  vdd vss LEDRLAT
xp3  q3_1  q3_0  p3  vdd vss XOR2

xl4  q3_1  q3_0  p5  q4_1  q4_0  vdd vss LEDRLAT
xp4  q4_1  q4_0  p4  vdd vss XOR2

xl5  q4_1  q4_0  p6  q5_1  q5_0  vdd vss LEDRLAT
xp5  q5_1  q5_0  p5  vdd vss XOR2

xl6  q5_1  q5_0  p7  q6_1  q6_0  vdd vss LEDRLAT
xp6  q6_1  q6_0  p6  vdd vss XOR2

xl7  q6_1  q6_0  p8  q7_1  q7_0  vdd vss LEDRLAT
xp7  q7_1  q7_0  p7  vdd vss XOR2

xl8  q7_1  q7_0  s8  q8_1  q8_0  vdd vss LEDRLAT
xp8  q8_1  q8_0  p8  vdd vss XOR2

* Tokens of data 0 1 1 on Q1. Stages 1, 4 and 6 hold a token their
* successor has not taken, so tokens and bubbles lie 3 3 2 apart:
* 00 10 10 10 11 11 01 01. Stages 2, 5 and 7 pass at once, and stage
* 4 then sees 00 10 11 01 11 10 over and over: all four kinds, Q1
* twice as often as Q0.
.ic v(q1_1)=0 v(q1_0)=0 v(q2_1)={vdd} v(q2_0)=0 v(q3_1)={vdd} v(q3_0)=0
.ic v(q4_1)={vdd} v(q4_0)=0 v(q5_1)={vdd} v(q5_0)={vdd} v(q6_1)={vdd} v(q6_0)={vdd}
.ic v(q7_1)=0 v(q7_0)={vdd} v(q8_1)=0 v(q8_0)={vdd}

* ----------------------------------------------------------------------
* Delay fixture
* ----------------------------------------------------------------------

* Five stages of an open pipeline, f3 under test. Its D comes from f2,
* its S from f4's XOR2, and each net around it carries the loads of a
* ring stage. PWL drives only fd (f1's D) and fs (f5's S).
xf1  fd_1  fd_0  fp2  f1_1  f1_0  vdd vss LEDRLAT
xg1  f1_1  f1_0  fp1  vdd vss XOR2

xf2  f1_1  f1_0  fp3  f2_1  f2_0  vdd vss LEDRLAT
xg2  f2_1  f2_0  fp2  vdd vss XOR2

xf3  f2_1  f2_0  fp4  f3_1  f3_0  vdd vss LEDRLAT
xg3  f3_1  f3_0  fp3  vdd vss XOR2

xf4  f3_1  f3_0  fp5  f4_1  f4_0  vdd vss LEDRLAT
xg4  f4_1  f4_0  fp4  vdd vss XOR2

xf5  f4_1  f4_0  fs    f5_1  f5_0  vdd vss LEDRLAT
xg5  f5_1  f5_0  fp5  vdd vss XOR2

* full, tokens 0 to 4 in f5 to f1
.ic v(f5_1)=0 v(f5_0)=0 v(f4_1)={vdd} v(f4_0)=0 v(f3_1)={vdd} v(f3_0)={vdd}
.ic v(f2_1)=0 v(f2_0)={vdd} v(f1_1)=0 v(f1_0)=0

* ----------------------------------------------------------------------
* Fixture schedule
* ----------------------------------------------------------------------

* Each release of f5 frees f4, then f3, whose D has long settled: t_c
* for tokens 3 to 6. Release 5 lets f4 copy token 6, which frees f3.
* Tokens 7 to 10 are then offered on fd one a period, f5 taking the one
* before each, so f3's S has long settled when its D arrives: t_f.
.param edge   = 200p
.param period = 6n
.param r1     = 1n
.param r2     = {r1 + period}
.param r3     = {r1 + 2*period}
.param r4     = {r1 + 3*period}
.param r5     = {r1 + 4*period}
.param t7     = {r1 + 5*period}
.param t8     = {r1 + 6*period}
.param t9     = {r1 + 7*period}
.param t10    = {r1 + 8*period}
.param tend   = {r1 + 9*period}

.csparam period = {period}
.csparam r1     = {r1}
.csparam r2     = {r2}
.csparam r3     = {r3}
.csparam r4     = {r4}
.csparam t7     = {t7}
.csparam t8     = {t8}
.csparam t9     = {t9}
.csparam t10    = {t10}
.csparam tend   = {tend}

* Token 5 (10) waits on fd from the start and token 6 (11) follows
* once f1 holds 5; tokens 7 to 10 open the D-last windows.
vd1  fd_1  0 pwl(0 {vdd}  {t7} {vdd}  {t7+edge} 0  {t9} 0  {t9+edge} {vdd})
vd0  fd_0  0 pwl(0 0  {r3} 0  {r3+edge} {vdd}  {t8} {vdd}  {t8+edge} 0
+                     {t10} 0  {t10+edge} {vdd})

* a step per token f5 takes
vs   fs    0 pwl(0 {vdd}  {r1} {vdd}  {r1+edge} 0  {r2} 0  {r2+edge} {vdd}
+                         {r3} {vdd}  {r3+edge} 0  {r4} 0  {r4+edge} {vdd}
+                         {r5} {vdd}  {r5+edge} 0  {t7} 0  {t7+edge} {vdd}
+                         {t8} {vdd}  {t8+edge} 0  {t9} 0  {t9+edge} {vdd}
+                         {t10} {vdd}  {t10+edge} 0)

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------

.control
* A largest step of 40 ps, as in pipe8.sp: on ring8k3 at typ every
* delay and the cycle stay within 1 % of a run at 10 ps. The ring runs
* past the fixture's last window so that even at the slow corner its
* watched stage passes 21 tokens.
tran 10p 80n 0 40p

let points = length(time)
let half   = vecmax(v(vdd)) / 2
let failed = 0

* The ring's start: each latch holds (its D's phase equals S) or passes a D
* one rail or none from its pair, and 3 phase steps lie around the ring.
set d1_nodes = ( q8_1 q1_1 q2_1 q3_1 q4_1 q5_1 q6_1 q7_1 )
set d0_nodes = ( n8 q1_0 q2_0 q3_0 q4_0 q5_0 q6_0 q7_0 )
set s_nodes  = ( p2 p3 p4 p5 p6 p7 p8 s8 )
set q1_nodes = ( q1_1 q2_1 q3_1 q4_1 q5_1 q6_1 q7_1 q8_1 )
set q0_nodes = ( q1_0 q2_0 q3_0 q4_0 q5_0 q6_0 q7_0 q8_0 )
let steps = 0
let k = 1
while k < 9
  set nd1 = $d1_nodes[$&k]
  set nd0 = $d0_nodes[$&k]
  set ns  = $s_nodes[$&k]
  set nq1 = $q1_nodes[$&k]
  set nq0 = $q0_nodes[$&k]
  let in1   = v($nd1)[0] gt half
  let in0   = v($nd0)[0] gt half
  let sel   = v($ns)[0] gt half
  let out1  = v($nq1)[0] gt half
  let out0  = v($nq0)[0] gt half
  let moves = (in1 ne out1) + (in0 ne out0)
  let steps = steps + ((in1 ne in0) ne (out1 ne out0))
  if (((in1 ne in0) ne sel) > 0) and (moves > 1)
    echo "ring8k3: the ring's stage $&k starts passing a D two rails from its pair"
    let failed = 1
  end
  let k = k + 1
end
if steps ne 3
  echo "ring8k3: the ring starts with $&steps phase steps, not 3"
  let failed = 1
end

* windows, S last then D last
let start = vector(8)
let start[0] = r1
let start[1] = r2
let start[2] = r3
let start[3] = r4
let start[4] = t7
let start[5] = t8
let start[6] = t9
let start[7] = t10

* moving rail, kind, f3's pair after
* kinds: 0 Q1 rise, 1 Q0 rise, 2 Q1 fall, 3 Q0 fall
compose rail   values 1 0 1 0 1 0 1 0
compose kind   values 2 3 0 1 2 3 0 1
compose after1 values 0 0 1 1 0 0 1 1
compose after0 values 1 0 0 1 1 0 0 1

* 1 where the edge rises: the input (fp4, then f2's rail), f3's rail
compose input_rises  values 0 1 0 1 0 0 1 1
compose output_rises values 0 0 1 1 0 0 1 1

* Slews run from 20 to 80 % of vdd, as the Liberty's do.
let lower = vecmax(v(vdd)) * 0.2
let upper = vecmax(v(vdd)) * 0.8

* Each measure writes hit; a failed one leaves it at -1.
let latch        = vector(8)
let xor          = vector(8)
let input_slew   = vector(8)
let output_slew  = vector(8)
let rises        = vector(2)
let crossing     = vector(2)
let slew         = vector(2)
let k = 0
while k < 8
  let from = start[k]
  let to   = start[k] + period
  let r    = rail[k]
  if k < 4
    set input_node = fp4
  else
    set input_node = f2_$&r
  end
  let hit  = -1
  meas tran hit when v($input_node)=half cross=1 from=$&from to=$&to
  let tin = hit
  let hit = -1
  meas tran hit when v(f3_$&r)=half cross=1 from=$&from to=$&to
  let tq  = hit
  let hit = -1
  meas tran hit when v(fp3)=half cross=1 from=$&from to=$&to
  let tp  = hit
  let final = floor(mean(time lt to) * points + 0.5) - 1
  let wrong = ((v(f3_1)[final] gt half) ne after1[k]) or ((v(f3_0)[final] gt half) ne after0[k])
  if (tin < from) or (tq < tin) or (tp < tq) or (wrong > 0)
    echo "ring8k3: fixture window $&k lacks an edge or ends on a wrong token"
    let failed = 1
  end
  let latch[k] = tq - tin
  let xor[k]   = tp - tq

  * Each edge must span its own crossing: the input's, then f3's rail's.
  set edge_nodes = ( $input_node f3_$&r )
  let rises[0]    = input_rises[k]
  let rises[1]    = output_rises[k]
  let crossing[0] = tin
  let crossing[1] = tq
  let e = 0
  while e < 2
    let n = e + 1
    set edge_node = $edge_nodes[$&n]
    set direction = fall
    if rises[e]
      set direction = rise
    end
    let hit = -1
    meas tran hit when v($edge_node)=lower $direction=1 from=$&from to=$&to
    let t_lower = hit
    let hit = -1
    meas tran hit when v($edge_node)=upper $direction=1 from=$&from to=$&to
    let t_upper = hit
    let at = crossing[e]
    if (t_lower < from) or (t_upper < from) or ((t_lower - at) * (t_upper - at) > 0)
      echo "ring8k3: fixture window $&k lacks a whole 20 to 80 % edge on $edge_node"
      let failed = 1
    end
    let slew[e] = abs(t_upper - t_lower)
    let e = e + 1
  end
  let input_slew[k]  = slew[0]
  let output_slew[k] = slew[1]
  let k = k + 1
end

* t_c and t_f once a kind, t_d twice; each with its input's slew
let t_f_kind    = vector(4) * 0
let t_c_kind    = vector(4) * 0
let t_d_kind    = vector(4) * 0
let d_slew_kind = vector(4) * 0
let s_slew_kind = vector(4) * 0
let q_slew_kind = vector(4) * 0
let k = 0
while k < 4
  let i = kind[k]
  let t_c_kind[i] = latch[k] * 1e9
  let t_f_kind[i] = latch[k + 4] * 1e9
  let t_d_kind[i] = (xor[k] + xor[k + 4]) * 0.5e9
  let s_slew_kind[i] = input_slew[k] * 1e9
  let d_slew_kind[i] = input_slew[k + 4] * 1e9
  let q_slew_kind[i] = (output_slew[k] + output_slew[k + 4]) * 0.5e9
  let k = k + 1
end
let t_f_ns = mean(t_f_kind)
let t_c_ns = mean(t_c_kind)
let t_d_ns = mean(t_d_kind)

* The kinds differ in delay, so the ring's cycle is taken over a whole
* number of turns of stage 4's sequence, 00 10 11 01 11 10: tokens 9 to
* 20, 2 turns.
let hit = -1
meas tran hit when v(p4)=half cross=8
let ta  = hit
let hit = -1
meas tran hit when v(p4)=half cross=20
let tb  = hit
if (ta < 0) or (tb < ta)
  echo "ring8k3: the ring's stage 4 passed fewer than 20 tokens"
  let failed = 1
end
let cycle_ns = (tb - ta) / 12 * 1e9

* Stage 4 must hold each of tokens 9 to 20, read halfway to the next.
compose want1 values 1 0 1 1 0 1 1 0 1 1 0 1
compose want0 values 1 1 1 0 0 0 1 1 1 0 0 0
let j = 9
while j < 21
  let n   = j + 1
  let hit = -1
  meas tran hit when v(p4)=half cross=$&j
  let before = hit
  let hit = -1
  meas tran hit when v(p4)=half cross=$&n
  let after = hit
  let mid   = (before + after) / 2
  let at    = floor(mean(time lt mid) * points + 0.5) - 1
  let wrong = ((v(q4_1)[at] gt half) ne want1[j - 9]) or ((v(q4_0)[at] gt half) ne want0[j - 9])
  if (before < 0) or (after < before) or (wrong > 0)
    echo "ring8k3: the ring's stage 4 lacks token $&j or holds a wrong one"
    let failed = 1
  end
  let j = j + 1
end

* The bound: a token's own round t_f + t_c + t_d, 3 tokens each
* crossing 8 stages at t_f, and 5 bubbles each crossing 8 stages at
* t_c + t_d.
let loop_ns    = t_f_ns + t_c_ns + t_d_ns
let tokens_ns  = 8 * t_f_ns / 3
let bubbles_ns = 8 * (t_c_ns + t_d_ns) / 5
let bound_ns   = loop_ns
let largest    = 1
if tokens_ns > bound_ns
  let bound_ns = tokens_ns
  let largest  = 2
end
if bubbles_ns > bound_ns
  let bound_ns = bubbles_ns
  let largest  = 3
end
if bound_ns > 0
  let ratio = cycle_ns / bound_ns
else
  echo "ring8k3: the fixture gave no delays"
  let failed = 1
end
if time[points - 1] < tend
  echo "ring8k3: the run ended before the fixture's last window"
  let failed = 1
end
if failed
  let ratio = 1000
end

let t_f_q1_rise_ns = t_f_kind[0]
let t_f_q0_rise_ns = t_f_kind[1]
let t_f_q1_fall_ns = t_f_kind[2]
let t_f_q0_fall_ns = t_f_kind[3]
let t_c_q1_rise_ns = t_c_kind[0]
let t_c_q0_rise_ns = t_c_kind[1]
let t_c_q1_fall_ns = t_c_kind[2]
let t_c_q0_fall_ns = t_c_kind[3]
let t_d_q1_rise_ns = t_d_kind[0]
let t_d_q0_rise_ns = t_d_kind[1]
let t_d_q1_fall_ns = t_d_kind[2]
let t_d_q0_fall_ns = t_d_kind[3]
print t_f_q1_rise_ns t_f_q0_rise_ns t_f_q1_fall_ns t_f_q0_fall_ns
print t_c_q1_rise_ns t_c_q0_rise_ns t_c_q1_fall_ns t_c_q0_fall_ns
print t_d_q1_rise_ns t_d_q0_rise_ns t_d_q1_fall_ns t_d_q0_fall_ns
let d_slew_q1_rise_ns = d_slew_kind[0]
let d_slew_q0_rise_ns = d_slew_kind[1]
let d_slew_q1_fall_ns = d_slew_kind[2]
let d_slew_q0_fall_ns = d_slew_kind[3]
let s_slew_q1_rise_ns = s_slew_kind[0]
let s_slew_q0_rise_ns = s_slew_kind[1]
let s_slew_q1_fall_ns = s_slew_kind[2]
let s_slew_q0_fall_ns = s_slew_kind[3]
let q_slew_q1_rise_ns = q_slew_kind[0]
let q_slew_q0_rise_ns = q_slew_kind[1]
let q_slew_q1_fall_ns = q_slew_kind[2]
let q_slew_q0_fall_ns = q_slew_kind[3]
print d_slew_q1_rise_ns d_slew_q0_rise_ns d_slew_q1_fall_ns d_slew_q0_fall_ns
print s_slew_q1_rise_ns s_slew_q0_rise_ns s_slew_q1_fall_ns s_slew_q0_fall_ns
print q_slew_q1_rise_ns q_slew_q0_rise_ns q_slew_q1_fall_ns q_slew_q0_fall_ns
print t_f_ns t_c_ns t_d_ns
print loop_ns tokens_ns bubbles_ns
print cycle_ns bound_ns ratio
if largest eq 1
  echo "largest_term = loop"
end
if largest eq 2
  echo "largest_term = tokens"
end
if largest eq 3
  echo "largest_term = bubbles"
end
print largest
.endc

.end
