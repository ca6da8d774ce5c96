* strict_ledrlat.sp
* ----------------------------------------------------------------------
* LEDRLAT strictness with skewed data and select
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* Step k opens with the first input edge at t0 + k * period, and the
* second edge follows skew later (dfirst 1 sends D first, 0 sends S
* first, 0.5 sends both at once).
.param slew    = 20p
.param dfirst  = 1
.param t0      = 5n
.param skew    = 3n
.param period  = 8n
.param held    = 20n
.param td      = {t0 + (1 - dfirst) * skew}
.param ts      = {t0 + dfirst * skew}
.param second  = {skew * max(dfirst, 1 - dfirst)}
.param arrival = {dfirst > 0.75 ? 0 : vdd}

.csparam t0     = {t0}
.csparam period = {period}
.csparam held   = {held}
.csparam second = {second}

* tokens D1 D0: 10 00 01 11 01 00 10 11 10, all eight single-wire moves
* S toggles in every step, so D differs in phase from S after both
* edges. The last token (00 with D first, 11 otherwise) arrives with S
* steady and must be held.
vd1  d1  0  pwl(0 {vdd}
+               {td}            {vdd}  {td + slew}            0
+               {td + 2*period} 0      {td + 2*period + slew} {vdd}
+               {td + 3*period} {vdd}  {td + 3*period + slew} 0
+               {td + 5*period} 0      {td + 5*period + slew} {vdd}
+               {td + 8*period} {vdd}  {td + 8*period + slew} {arrival})
vd0  d0  0  pwl(0 0
+               {td + period}   0      {td + period + slew}   {vdd}
+               {td + 4*period} {vdd}  {td + 4*period + slew} 0
+               {td + 6*period} 0      {td + 6*period + slew} {vdd}
+               {td + 7*period} {vdd}  {td + 7*period + slew} 0
+               {td + 8*period} 0      {td + 8*period + slew} {arrival})
vs   s   0  pulse(0 {vdd} {ts} {slew} {slew} {period - slew} {2*period} 4)

* outputs unloaded, so no glitch is filtered
xdut d1 d0 s q1 q0 vdd vss LEDRLAT

* ----------------------------------------------------------------------
* Runs and figure
* ----------------------------------------------------------------------

.control
set early  = 0
set missed = 0
set extra  = 0
set unseen = 0

foreach edge 20p 200p 1n
  foreach order 1 0 0.5
    alterparam slew = $edge
    alterparam dfirst = $order
    reset
    tran 10p 90n 0 200p

    * samples where Q1 or Q0 has crossed vdd/2
    let points = length(time)
    let half   = vecmax(v(vdd)) / 2
    let moment = time[1, points - 1]
    let high1  = v(q1) gt half
    let high0  = v(q0) gt half
    let cross  = abs(high1[1, points - 1] - high1[0, points - 2]) + abs(high0[1, points - 1] - high0[0, points - 2])
    let count  = points - 1

    * token 10 passed at the start and kept
    let lost  = (high1[0] eq 0) or (high0[0] eq 1)
    let spare = mean(cross * (moment lt t0)) * count

    * tokens after each step
    compose token1 values 0 0 1 0 0 1 1 1
    compose token0 values 0 1 1 1 0 0 1 0

    * no move before the second edge, the token by the end of the step
    let moved  = 0
    let fewest = points
    let k = 0
    while k < 8
      let start  = t0 + k * period
      let opened = (moment ge start) and (moment lt start + second)
      let passed = (moment ge start + second) and (moment lt start + period)
      let moved  = moved + mean(cross * opened) * count
      let first  = floor(mean(time lt start + second) * points + 0.5) - 1
      let final  = floor(mean(time lt start + period) * points + 0.5) - 1
      let turned = abs(high1[final] - high1[first]) + abs(high0[final] - high0[first])
      let lost   = lost + ((high1[final] ne token1[k]) or (high0[final] ne token0[k]))
      let spare  = spare + mean(cross * passed) * count - turned
      let seen   = mean(passed) * count
      if seen < fewest
        let fewest = seen
      end
      let k = k + 1
    end

    * new token with S steady: every move is early
    let moved = moved + mean(cross * (moment ge t0 + 8 * period)) * count
    if (time[points - 1] < t0 + 8 * period + held) or (fewest < 4)
      echo "strict_ledrlat: a window lies outside the run at slew $edge"
      set unseen = 1
    end

    let early  = $early + floor(moved + 0.5)
    let missed = $missed + lost
    let extra  = $extra + floor(spare + 0.5)
    set early  = "$&early"
    set missed = "$&missed"
    set extra  = "$&extra"
  end
end

* A missed pass or an extra move after the second edge counts as well,
* so a latch that never opens fails the row.
let early_crossings = $early
let missed_passes   = $missed
let extra_moves     = $extra
let early_moves     = early_crossings + missed_passes + extra_moves
if $unseen > 0
  let early_moves = 1000
end
print early_crossings missed_passes extra_moves
print early_moves
.endc

.end
