* strict_ledrlatr.sp
* ----------------------------------------------------------------------
* LEDRLATR strictness and reset with skewed inputs
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* Step k opens with the first input edge at t0 + k * period, and the
* second edge follows skew later (dfirst 1 sends D first, 0 sends S
* first, 0.5 sends both at once). The reset steps start at tr, one
* period each, and a step with a single edge has it at the step start.
.param slew    = 20p
.param dfirst  = 1
.param t0      = 5n
.param skew    = 3n
.param period  = 8n
.param held    = 20n
.param steps   = 42
.param dd      = {(1 - dfirst) * skew}
.param ds      = {dfirst * skew}
.param td      = {t0 + dd}
.param ts      = {t0 + ds}
.param tr      = {t0 + 8*period + held}
.param second  = {skew * max(dfirst, 1 - dfirst)}
.param arrival = {dfirst > 0.75 ? 0 : vdd}

.csparam t0     = {t0}
.csparam period = {period}
.csparam tr     = {tr}
.csparam steps  = {steps}
.csparam second = {second}

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------

* Normal operation holds RN high and T1 T0 at 11. Tokens D1 D0 are
* 10 00 01 11 01 00 10 11 10, all eight single-wire moves, and S
* toggles in every step, so D differs in phase from S after both edges.
* The last token (00 with D first, 11 otherwise) arrives with S steady
* and must be held.

* The reset part has one segment for each token on T1 T0. T is tied
* while RN is high, RN falls (Q takes T), D and S move while RN is low,
* and RN rises with D1 ^ D0 ^ S = 0, so Q keeps T until one D wire
* passes the first token. RN then falls again and rises with
* D1 ^ D0 ^ S = 1, so Q takes D at once, and a last S edge closes the
* latch.
*
*   steps for T      00   01   11   10   edges
*   tie               0   10   21   31   T, RN high
*   reset             1   11   22   32   RN falls
*   held              2   12   23   33   D and S, skewed as in normal operation
*                     3   13   24   34
*                         14        35
*   release           4   15   25   36   RN rises, D steady
*   first             5   16   26   37   one D wire
*   reset again       6   17   27   38   RN falls
*   offer             7   18   28   39   D and S skewed (00, 11), S low for skew (01, 10)
*   release           8   19   29   40   RN rises, Q takes D
*   close             9   20   30   41   S falls
*
* D at the first release is the complement of T, so a latch that takes
* D instead of T moves both wires. The tokens of each segment follow.
*
*   T                00   01   11   10
*   D at release     11   10   00   01
*   first token      10   00   01   11
*   D offered        11   00   00   11

vd1  d1  0  pwl(0 {vdd}
+               {td}                  {vdd}      {td + slew}                  0
+               {td + 2*period}       0          {td + 2*period + slew}       {vdd}
+               {td + 3*period}       {vdd}      {td + 3*period + slew}       0
+               {td + 5*period}       0          {td + 5*period + slew}       {vdd}
+               {td + 8*period}       {vdd}      {td + 8*period + slew}       {arrival}
+               {tr + 2*period + dd}  {arrival}  {tr + 2*period + dd + slew}  0
+               {tr + 3*period + dd}  0          {tr + 3*period + dd + slew}  {vdd}
+               {tr + 12*period + dd} {vdd}      {tr + 12*period + dd + slew} 0
+               {tr + 14*period + dd} 0          {tr + 14*period + dd + slew} {vdd}
+               {tr + 16*period}      {vdd}      {tr + 16*period + slew}      0
+               {tr + 23*period + dd} 0          {tr + 23*period + dd + slew} {vdd}
+               {tr + 24*period + dd} {vdd}      {tr + 24*period + dd + slew} 0
+               {tr + 33*period + dd} 0          {tr + 33*period + dd + slew} {vdd}
+               {tr + 35*period + dd} {vdd}      {tr + 35*period + dd + slew} 0
+               {tr + 37*period}      0          {tr + 37*period + slew}      {vdd})
vd0  d0  0  pwl(0 0
+               {td + period}         0          {td + period + slew}         {vdd}
+               {td + 4*period}       {vdd}      {td + 4*period + slew}       0
+               {td + 6*period}       0          {td + 6*period + slew}       {vdd}
+               {td + 7*period}       {vdd}      {td + 7*period + slew}       0
+               {td + 8*period}       0          {td + 8*period + slew}       {arrival}
+               {tr + 2*period + dd}  {arrival}  {tr + 2*period + dd + slew}  {vdd}
+               {tr + 5*period}       {vdd}      {tr + 5*period + slew}       0
+               {tr + 7*period + dd}  0          {tr + 7*period + dd + slew}  {vdd}
+               {tr + 13*period + dd} {vdd}      {tr + 13*period + dd + slew} 0
+               {tr + 26*period}      0          {tr + 26*period + slew}      {vdd}
+               {tr + 28*period + dd} {vdd}      {tr + 28*period + dd + slew} 0
+               {tr + 34*period + dd} 0          {tr + 34*period + dd + slew} {vdd})

* S of the reset segments is added by a second source in series, so the
* normal-operation pulse stays as it is
vs   s   sr  pulse(0 {vdd} {ts} {slew} {slew} {period - slew} {2*period} 4)
vsr  sr  0   pwl(0 0
+               {tr + 2*period + ds}    0      {tr + 2*period + ds + slew}    {vdd}
+               {tr + 3*period + ds}    {vdd}  {tr + 3*period + ds + slew}    0
+               {tr + 7*period + ds}    0      {tr + 7*period + ds + slew}    {vdd}
+               {tr + 9*period}         {vdd}  {tr + 9*period + slew}         0
+               {tr + 12*period + ds}   0      {tr + 12*period + ds + slew}   {vdd}
+               {tr + 13*period + ds}   {vdd}  {tr + 13*period + ds + slew}   0
+               {tr + 14*period + ds}   0      {tr + 14*period + ds + slew}   {vdd}
+               {tr + 18*period}        {vdd}  {tr + 18*period + slew}        0
+               {tr + 18*period + skew} 0      {tr + 18*period + skew + slew} {vdd}
+               {tr + 20*period}        {vdd}  {tr + 20*period + slew}        0
+               {tr + 23*period + ds}   0      {tr + 23*period + ds + slew}   {vdd}
+               {tr + 24*period + ds}   {vdd}  {tr + 24*period + ds + slew}   0
+               {tr + 28*period + ds}   0      {tr + 28*period + ds + slew}   {vdd}
+               {tr + 30*period}        {vdd}  {tr + 30*period + slew}        0
+               {tr + 33*period + ds}   0      {tr + 33*period + ds + slew}   {vdd}
+               {tr + 34*period + ds}   {vdd}  {tr + 34*period + ds + slew}   0
+               {tr + 35*period + ds}   0      {tr + 35*period + ds + slew}   {vdd}
+               {tr + 39*period}        {vdd}  {tr + 39*period + slew}        0
+               {tr + 39*period + skew} 0      {tr + 39*period + skew + slew} {vdd}
+               {tr + 41*period}        {vdd}  {tr + 41*period + slew}        0)

* RN low from steps 1, 6, 11, 17, 22, 27, 32 and 38 of the reset part
vrn  rn  0  pwl(0 {vdd}
+               {tr + 1*period}   {vdd}  {tr + 1*period + slew}   0
+               {tr + 4*period}   0      {tr + 4*period + slew}   {vdd}
+               {tr + 6*period}   {vdd}  {tr + 6*period + slew}   0
+               {tr + 8*period}   0      {tr + 8*period + slew}   {vdd}
+               {tr + 11*period}  {vdd}  {tr + 11*period + slew}  0
+               {tr + 15*period}  0      {tr + 15*period + slew}  {vdd}
+               {tr + 17*period}  {vdd}  {tr + 17*period + slew}  0
+               {tr + 19*period}  0      {tr + 19*period + slew}  {vdd}
+               {tr + 22*period}  {vdd}  {tr + 22*period + slew}  0
+               {tr + 25*period}  0      {tr + 25*period + slew}  {vdd}
+               {tr + 27*period}  {vdd}  {tr + 27*period + slew}  0
+               {tr + 29*period}  0      {tr + 29*period + slew}  {vdd}
+               {tr + 32*period}  {vdd}  {tr + 32*period + slew}  0
+               {tr + 36*period}  0      {tr + 36*period + slew}  {vdd}
+               {tr + 38*period}  {vdd}  {tr + 38*period + slew}  0
+               {tr + 40*period}  0      {tr + 40*period + slew}  {vdd})

* T1 T0: 11 through normal operation, then 00 01 11 10
vt1  tie1  0  pwl(0 {vdd}
+               {tr}              {vdd}  {tr + slew}              0
+               {tr + 21*period}  0      {tr + 21*period + slew}  {vdd})
vt0  tie0  0  pwl(0 {vdd}
+               {tr}              {vdd}  {tr + slew}              0
+               {tr + 10*period}  0      {tr + 10*period + slew}  {vdd}
+               {tr + 31*period}  {vdd}  {tr + 31*period + slew}  0)

* outputs unloaded, so no glitch is filtered
xdut d1 d0 s rn tie1 tie0 q1 q0 vdd vss LEDRLATR

* ----------------------------------------------------------------------
* Runs and figure
* ----------------------------------------------------------------------

.control
set early  = 0
set missed = 0
set extra  = 0
set stray  = 0
set ended  = 0
set wires  = 0
set unseen = 0

foreach edge 20p 200p 1n
  foreach order 1 0 0.5
    alterparam slew = $edge
    alterparam dfirst = $order
    reset
    tran 10p 430n 0 200p

    * samples where Q1 or Q0 has crossed vdd/2
    let points = length(time)
    let half   = vecmax(v(vdd)) / 2
    let moment = time[1, points - 1]
    let high1  = v(q1) gt half
    let high0  = v(q0) gt half
    let cross1 = abs(high1[1, points - 1] - high1[0, points - 2])
    let cross0 = abs(high0[1, points - 1] - high0[0, points - 2])
    let cross  = cross1 + cross0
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
    let moved = moved + mean(cross * (moment ge t0 + 8 * period) * (moment lt tr)) * count

    * steps of the reset part that move Q, and Q1 Q0 after each step
    compose moves values 0 1 0 0 0 1 1 0 1 0
    +                    0 1 0 0 0 0 1 1 0 1 0
    +                    0 1 0 0 0 1 1 0 1 0
    +                    0 1 0 0 0 0 1 1 0 1 0
    compose want1 values 1 0 0 0 0 1 0 0 1 1
    +                    1 0 0 0 0 0 0 0 0 0 0
    +                    0 1 1 1 1 0 1 1 0 0
    +                    0 1 1 1 1 1 1 1 1 1 1
    compose want0 values 0 0 0 0 0 0 0 0 1 1
    +                    1 1 1 1 1 1 0 1 1 0 0
    +                    0 1 1 1 1 1 1 1 0 0
    +                    0 0 0 0 0 0 1 0 0 1 1

    * A step that moves Q must end on its token, and each wire must
    * cross exactly as often as the token asks (0 or 1). In every other
    * step each crossing counts.
    let stray = 0
    let ended = 0
    let wires = 0
    let last1 = 1
    let last0 = 0
    let k = 0
    while k < steps
      let start  = tr + k * period
      let inside = (moment ge start) and (moment lt start + period)
      let final  = floor(mean(time lt start + period) * points + 0.5) - 1
      if moves[k] > 0
        let wire1 = floor(mean(cross1 * inside) * count + 0.5)
        let wire0 = floor(mean(cross0 * inside) * count + 0.5)
        let wires = wires + abs(wire1 - abs(want1[k] - last1)) + abs(wire0 - abs(want0[k] - last0))
        let ended = ended + ((high1[final] ne want1[k]) or (high0[final] ne want0[k]))
      else
        let stray = stray + mean(cross * inside) * count
      end
      let last1 = want1[k]
      let last0 = want0[k]
      let seen  = mean(inside) * count
      if seen < fewest
        let fewest = seen
      end
      let k = k + 1
    end

    if (time[points - 1] < tr + steps * period) or (fewest < 4)
      echo "strict_ledrlatr: a window lies outside the run at slew $edge"
      set unseen = 1
    end

    let early  = $early + floor(moved + 0.5)
    let missed = $missed + lost
    let extra  = $extra + floor(spare + 0.5)
    let stray  = $stray + floor(stray + 0.5)
    let ended  = $ended + ended
    let wires  = $wires + wires
    set early  = "$&early"
    set missed = "$&missed"
    set extra  = "$&extra"
    set stray  = "$&stray"
    set ended  = "$&ended"
    set wires  = "$&wires"
  end
end

* A missed pass or an extra move after the second edge counts as well,
* so a latch that never opens fails the row. The reset part adds its
* stray crossings, missed tokens and wrong wire moves.
let early_crossings   = $early
let missed_passes     = $missed
let extra_moves       = $extra
let reset_crossings   = $stray
let reset_misses      = $ended
let reset_wrong_moves = $wires
let early_moves       = early_crossings + missed_passes + extra_moves + reset_crossings + reset_misses + reset_wrong_moves
if $unseen > 0
  let early_moves = 1000
end
print early_crossings missed_passes extra_moves
print reset_crossings reset_misses reset_wrong_moves
print early_moves
.endc

.end
