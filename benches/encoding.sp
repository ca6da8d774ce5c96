* encoding.sp
* ----------------------------------------------------------------------
* LEDRENC from reset: the LEDR paper's stream, three D skews
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* Token k is offered at t0 + k * period: RN rises for the first, P moves
* for the others. Every edge of D and P is a straight ramp with a 20 to
* 80 % time of slew, the Liberty's input transition of both pins.
.param slew   = 0.02n
.param edge   = {slew / 0.6}
.param t0     = 20n
.param period = 10n
.param lead   = 4n
.csparam t0     = {t0}
.csparam period = {period}

* setup and hold of D against each edge of P at input slew, from LEDRENC's
* Liberty (pin D, related pin P), the larger of D rising and D falling
.param setup_rising_typ   = -0.2103n   setup_rising_slow   = -0.2084n
.param setup_falling_typ  = -0.3335n   setup_falling_slow  = -0.4605n
.param hold_rising_typ    =  0.6157n   hold_rising_slow    =  0.9175n
.param hold_falling_typ   =  0.5442n   hold_falling_slow   =  0.8540n

* corner by supply: 1 typ (3.3 V), 2 slow (3.0 V), 0 neither
.param corner = {abs(vdd - 3.3) < 0.01 ? 1 : abs(vdd - 3.0) < 0.01 ? 2 : 0}
.csparam corner = {corner}
.param setup_rising  = {corner == 1 ? setup_rising_typ  : setup_rising_slow}
.param setup_falling = {corner == 1 ? setup_falling_typ : setup_falling_slow}
.param hold_rising   = {corner == 1 ? hold_rising_typ   : hold_rising_slow}
.param hold_falling  = {corner == 1 ? hold_falling_typ  : hold_falling_slow}

* ----------------------------------------------------------------------
* Streams
* ----------------------------------------------------------------------

* stream 0 0 1 0 0 1 1 1; P during reset 0, then the phase of each token
vrn  rn 0 pwl(0 0  {t0} 0  {t0 + edge} {vdd})
vp   p  0 pulse(0 {vdd} {t0 + period} {edge} {edge} {period - edge} {2*period} 4)

* D moves for tokens 3, 4 and 6, offered on P falling, rising and rising.
* Each stream sets how long before the offer's P edge D crosses mid-supply.
.param early_falling        = {lead}
.param early_rising         = {lead}
.param setup_stream_falling = {setup_falling}
.param setup_stream_rising  = {setup_rising}

* In the hold stream D leaves each bit a hold time after the P edge that
* took it, which lies one period before the next offer.
.param hold_stream_falling  = {period - hold_rising}
.param hold_stream_rising   = {period - hold_falling}

vd_early  d_early  0 pwl(0 0
+  {t0 + 2*period - early_falling} 0      {t0 + 2*period - early_falling + edge} {vdd}
+  {t0 + 3*period - early_rising}  {vdd}  {t0 + 3*period - early_rising + edge}  0
+  {t0 + 5*period - early_rising}  0      {t0 + 5*period - early_rising + edge}  {vdd})
vd_setup  d_setup  0 pwl(0 0
+  {t0 + 2*period - setup_stream_falling} 0      {t0 + 2*period - setup_stream_falling + edge} {vdd}
+  {t0 + 3*period - setup_stream_rising}  {vdd}  {t0 + 3*period - setup_stream_rising + edge}  0
+  {t0 + 5*period - setup_stream_rising}  0      {t0 + 5*period - setup_stream_rising + edge}  {vdd})
vd_hold   d_hold   0 pwl(0 0
+  {t0 + 2*period - hold_stream_falling} 0      {t0 + 2*period - hold_stream_falling + edge} {vdd}
+  {t0 + 3*period - hold_stream_rising}  {vdd}  {t0 + 3*period - hold_stream_rising + edge}  0
+  {t0 + 5*period - hold_stream_rising}  0      {t0 + 5*period - hold_stream_rising + edge}  {vdd})

xearly d_early p rn z1_early z0_early vdd vss LEDRENC
xsetup d_setup p rn z1_setup z0_setup vdd vss LEDRENC
xhold  d_hold  p rn z1_hold  z0_hold  vdd vss LEDRENC

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------

.control
tran 10p 110n 0 100p

let points = length(time)
let half   = vecmax(v(vdd)) / 2
let moment = time[1, points - 1]
let count  = points - 1

* tokens Z1 Z0 after each step: 00 01 11 01 00 10 11 10
compose token1 values 0 0 1 0 0 1 1 1
compose token0 values 0 1 1 1 0 0 1 0

let code_errors = 0
let extra_flips = 0
let fewest = points
foreach stream early setup hold
  let high1 = v(z1_$stream) gt half
  let high0 = v(z0_$stream) gt half
  let cross = abs(high1[1, points - 1] - high1[0, points - 2]) + abs(high0[1, points - 1] - high0[0, points - 2])

  * reset must show 01, with no move before RN rises
  let code_errors = code_errors + ((high1[0] ne 0) or (high0[0] ne 1))
  let extra_flips = extra_flips + mean(cross * (moment lt t0)) * count
  let k = 0
  while k < 8
    let start  = t0 + k * period
    let inside = (moment ge start) and (moment lt start + period)
    let final  = floor(mean(time lt start + period - 0.5n) * points + 0.5) - 1
    let moves  = mean(cross * inside) * count
    let code_errors = code_errors + ((high1[final] ne token1[k]) or (high0[final] ne token0[k]))
    if moves > 1
      let extra_flips = extra_flips + moves - 1
    end
    let seen = mean(inside) * count
    if seen < fewest
      let fewest = seen
    end
    let k = k + 1
  end
end

* a window outside the run or a supply of no corner fails both rows
if (time[points - 1] < t0 + 8 * period) or (fewest < 4)
  echo "encoding: a token window lies outside the run"
  let code_errors = 1000
  let extra_flips = 1000
end
if corner = 0
  echo "encoding: no setup and hold values for this supply"
  let code_errors = 1000
  let extra_flips = 1000
end
print code_errors
print extra_flips
.endc

.end
