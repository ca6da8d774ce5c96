* encoding.sp
* ----------------------------------------------------------------------
* LEDRENC from reset: the LEDR paper's stream, one flip a token
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* Token k is offered at t0 + k * period: RN rises for the first, P moves
* for the others. D takes bit k lead before that, so it settles early.
.param edge   = 100p
.param t0     = 20n
.param period = 10n
.param lead   = 4n
.csparam t0     = {t0}
.csparam period = {period}

* stream 0 0 1 0 0 1 1 1; P during reset 0, then the phase of each token
vrn  rn 0 pwl(0 0  {t0} 0  {t0 + edge} {vdd})
vd   d  0 pwl(0 0
+             {t0 + 2*period - lead} 0      {t0 + 2*period - lead + edge} {vdd}
+             {t0 + 3*period - lead} {vdd}  {t0 + 3*period - lead + edge} 0
+             {t0 + 5*period - lead} 0      {t0 + 5*period - lead + edge} {vdd})
vp   p  0 pulse(0 {vdd} {t0 + period} {edge} {edge} {period - edge} {2*period} 4)

xdut d p rn z1 z0 vdd vss LEDRENC

* ----------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------

.control
tran 10p 110n 0 100p

let points = length(time)
let half   = vecmax(v(vdd)) / 2
let moment = time[1, points - 1]
let high1  = v(z1) gt half
let high0  = v(z0) gt half
let cross  = abs(high1[1, points - 1] - high1[0, points - 2]) + abs(high0[1, points - 1] - high0[0, points - 2])
let count  = points - 1

* tokens Z1 Z0 after each step: 00 01 11 01 00 10 11 10
compose token1 values 0 0 1 0 0 1 1 1
compose token0 values 0 1 1 1 0 0 1 0

* reset must show 01, with no move before RN rises
let code_errors = (high1[0] ne 0) or (high0[0] ne 1)
let extra_flips = mean(cross * (moment lt t0)) * count
let fewest = points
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

* a window outside the run fails both rows
if (time[points - 1] < t0 + 8 * period) or (fewest < 4)
  echo "encoding: a token window lies outside the run"
  let code_errors = 1000
  let extra_flips = 1000
end
print code_errors
print extra_flips
.endc

.end
