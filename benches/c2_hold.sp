* c2_hold.sp
* ----------------------------------------------------------------------
* C2 state retention with unequal inputs
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* leaving edges, 20 ns after each set or refresh
.param edge = 100p
.param hold = 1m
.param h1   = 30n
.param h2   = {h1 + edge + hold + 21n}
.param h3   = {h2 + edge + hold + 21n}
.param h4   = {h3 + edge + hold + 21n}

.csparam edge = {edge}
.csparam hold = {hold}
.csparam h1   = {h1}
.csparam h2   = {h2}
.csparam h3   = {h3}
.csparam h4   = {h4}

* Y = 1 held with A low, then with B low
* Y = 0 held with A high, then with B high
* A = B for 20 ns before each hold sets or refreshes Y
va  a  0  pwl(0 0  10n 0  {10n+edge} {vdd}
+             {h1} {vdd}  {h1+edge} 0
+             {h2-20n} 0  {h2-20n+edge} {vdd}
+             {h3-20n} {vdd}  {h3-20n+edge} 0
+             {h3} 0  {h3+edge} {vdd}
+             {h4-20n} {vdd}  {h4-20n+edge} 0)
vb  b  0  pwl(0 0  10n 0  {10n+edge} {vdd}
+             {h2} {vdd}  {h2+edge} 0
+             {h4} 0  {h4+edge} {vdd})

xdut a b y vdd vss C2

* ----------------------------------------------------------------------
* Run and figure
* ----------------------------------------------------------------------

.control
tran 1n 4.01m 0 20u

* holds from the end of the leaving edge
let rail  = vecmax(v(vdd))
let hold1 = (time ge h1 + edge) and (time le h1 + edge + hold)
let hold2 = (time ge h2 + edge) and (time le h2 + edge + hold)
let hold3 = (time ge h3 + edge) and (time le h3 + edge + hold)
let hold4 = (time ge h4 + edge) and (time le h4 + edge + hold)
let distance = abs(v(y) - rail) * (hold1 or hold2) + abs(v(y)) * (hold3 or hold4)

let droop_y1_a_pct = 100 * vecmax(distance * hold1) / rail
let droop_y1_b_pct = 100 * vecmax(distance * hold2) / rail
let droop_y0_a_pct = 100 * vecmax(distance * hold3) / rail
let droop_y0_b_pct = 100 * vecmax(distance * hold4) / rail
let droop_pct      = 100 * vecmax(distance) / rail

* each hold seen from start to end
let points = length(time)
let fewest = min(min(mean(hold1), mean(hold2)), min(mean(hold3), mean(hold4))) * points
if (time[points - 1] < h4 + edge + hold) or (fewest < 20)
  echo "c2_hold: a hold lies outside the run"
  let droop_y1_a_pct = 1000
  let droop_y1_b_pct = 1000
  let droop_y0_a_pct = 1000
  let droop_y0_b_pct = 1000
  let droop_pct      = 1000
end
print droop_y1_a_pct droop_y1_b_pct droop_y0_a_pct droop_y0_b_pct
print droop_pct
.endc

.end
