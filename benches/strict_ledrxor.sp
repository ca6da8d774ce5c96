* strict_ledrxor.sp
* ----------------------------------------------------------------------
* LEDRXOR strictness with skewed input pairs
* ----------------------------------------------------------------------

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------

* Step k opens with the leading pair's edge at t0 + k * period, and the
* other pair follows skew later (afirst 1 sends A first, 0 sends B
* first). Slew is the 20 to 80 % time of a straight ramp.
.param slew    = 20p
.param ramp    = {slew / 0.6}
.param afirst  = 1
.param t0      = 5n
.param skew    = 3n
.param period  = 8n
.param held    = 20n
.param ta      = {t0 + (1 - afirst) * skew}
.param tb      = {t0 + afirst * skew}

.csparam t0     = {t0}
.csparam period = {period}
.csparam held   = {held}
.csparam skew   = {skew}
.csparam ramp   = {ramp}

* tokens A1 A0 and B1 B0 from 00 00, a closed walk that takes each of
* the 32 moves between the eight equal-phase states once, so every pair
* of an A move and a B move starts once from each phase
*   A  00 10 00 10 00 10 00 01 11 01 11 01 11 01 00 01 11
*      01 00 10 11 10 11 10 11 10 11 10 00 01 00 01 00
*   B  00 10 00 01 11 01 00 10 00 10 11 01 11 10 00 01 00
*      01 11 10 00 10 11 01 00 01 11 10 11 10 11 01 00
* In the last step only the leading pair moves (A0 rises or B1 rises),
* and Z must hold.
va1  a1  0  pwl(0 0
+               {ta}               0      {ta + ramp}               {vdd}
+               {ta + 1*period}    {vdd}  {ta + 1*period + ramp}    0
+               {ta + 2*period}    0      {ta + 2*period + ramp}    {vdd}
+               {ta + 3*period}    {vdd}  {ta + 3*period + ramp}    0
+               {ta + 4*period}    0      {ta + 4*period + ramp}    {vdd}
+               {ta + 5*period}    {vdd}  {ta + 5*period + ramp}    0
+               {ta + 7*period}    0      {ta + 7*period + ramp}    {vdd}
+               {ta + 8*period}    {vdd}  {ta + 8*period + ramp}    0
+               {ta + 9*period}    0      {ta + 9*period + ramp}    {vdd}
+               {ta + 10*period}   {vdd}  {ta + 10*period + ramp}   0
+               {ta + 11*period}   0      {ta + 11*period + ramp}   {vdd}
+               {ta + 12*period}   {vdd}  {ta + 12*period + ramp}   0
+               {ta + 15*period}   0      {ta + 15*period + ramp}   {vdd}
+               {ta + 16*period}   {vdd}  {ta + 16*period + ramp}   0
+               {ta + 18*period}   0      {ta + 18*period + ramp}   {vdd}
+               {ta + 27*period}   {vdd}  {ta + 27*period + ramp}   0)
va0  a0  0  pwl(0 0
+               {ta + 6*period}    0      {ta + 6*period + ramp}    {vdd}
+               {ta + 13*period}   {vdd}  {ta + 13*period + ramp}   0
+               {ta + 14*period}   0      {ta + 14*period + ramp}   {vdd}
+               {ta + 17*period}   {vdd}  {ta + 17*period + ramp}   0
+               {ta + 19*period}   0      {ta + 19*period + ramp}   {vdd}
+               {ta + 20*period}   {vdd}  {ta + 20*period + ramp}   0
+               {ta + 21*period}   0      {ta + 21*period + ramp}   {vdd}
+               {ta + 22*period}   {vdd}  {ta + 22*period + ramp}   0
+               {ta + 23*period}   0      {ta + 23*period + ramp}   {vdd}
+               {ta + 24*period}   {vdd}  {ta + 24*period + ramp}   0
+               {ta + 25*period}   0      {ta + 25*period + ramp}   {vdd}
+               {ta + 26*period}   {vdd}  {ta + 26*period + ramp}   0
+               {ta + 28*period}   0      {ta + 28*period + ramp}   {vdd}
+               {ta + 29*period}   {vdd}  {ta + 29*period + ramp}   0
+               {ta + 30*period}   0      {ta + 30*period + ramp}   {vdd}
+               {ta + 31*period}   {vdd}  {ta + 31*period + ramp}   0
+              {ta + 32*period} 0 {ta + 32*period + ramp} {vdd * afirst})
vb1  b1  0  pwl(0 0
+               {tb}               0      {tb + ramp}               {vdd}
+               {tb + 1*period}    {vdd}  {tb + 1*period + ramp}    0
+               {tb + 3*period}    0      {tb + 3*period + ramp}    {vdd}
+               {tb + 4*period}    {vdd}  {tb + 4*period + ramp}    0
+               {tb + 6*period}    0      {tb + 6*period + ramp}    {vdd}
+               {tb + 7*period}    {vdd}  {tb + 7*period + ramp}    0
+               {tb + 8*period}    0      {tb + 8*period + ramp}    {vdd}
+               {tb + 10*period}   {vdd}  {tb + 10*period + ramp}   0
+               {tb + 11*period}   0      {tb + 11*period + ramp}   {vdd}
+               {tb + 13*period}   {vdd}  {tb + 13*period + ramp}   0
+               {tb + 17*period}   0      {tb + 17*period + ramp}   {vdd}
+               {tb + 19*period}   {vdd}  {tb + 19*period + ramp}   0
+               {tb + 20*period}   0      {tb + 20*period + ramp}   {vdd}
+               {tb + 22*period}   {vdd}  {tb + 22*period + ramp}   0
+               {tb + 25*period}   0      {tb + 25*period + ramp}   {vdd}
+               {tb + 30*period}   {vdd}  {tb + 30*period + ramp}   0
+              {tb + 32*period} 0 {tb + 32*period + ramp} {vdd * (1 - afirst)})
vb0  b0  0  pwl(0 0
+               {tb + 2*period}    0      {tb + 2*period + ramp}    {vdd}
+               {tb + 5*period}    {vdd}  {tb + 5*period + ramp}    0
+               {tb + 9*period}    0      {tb + 9*period + ramp}    {vdd}
+               {tb + 12*period}   {vdd}  {tb + 12*period + ramp}   0
+               {tb + 14*period}   0      {tb + 14*period + ramp}   {vdd}
+               {tb + 15*period}   {vdd}  {tb + 15*period + ramp}   0
+               {tb + 16*period}   0      {tb + 16*period + ramp}   {vdd}
+               {tb + 18*period}   {vdd}  {tb + 18*period + ramp}   0
+               {tb + 21*period}   0      {tb + 21*period + ramp}   {vdd}
+               {tb + 23*period}   {vdd}  {tb + 23*period + ramp}   0
+               {tb + 24*period}   0      {tb + 24*period + ramp}   {vdd}
+               {tb + 26*period}   {vdd}  {tb + 26*period + ramp}   0
+               {tb + 27*period}   0      {tb + 27*period + ramp}   {vdd}
+               {tb + 28*period}   {vdd}  {tb + 28*period + ramp}   0
+               {tb + 29*period}   0      {tb + 29*period + ramp}   {vdd}
+               {tb + 31*period}   {vdd}  {tb + 31*period + ramp}   0)


* outputs unloaded, so no glitch is filtered
xdut a1 a0 b1 b0 z1 z0 vdd vss LEDRXOR

* ----------------------------------------------------------------------
* Runs and figure
* ----------------------------------------------------------------------

.control
set early  = 0
set missed = 0
set extra  = 0
set unseen = 0
set wrong  = 0

foreach edge 20p 200p 1n
  foreach delay 0 300p 1n 3n
    foreach order 1 0
      * both orders are the same run at zero skew
      if ($delay ne 0) or ($order eq 1)
        alterparam slew = $edge
        alterparam skew = $delay
        alterparam afirst = $order
        reset
        tran 10p 285n 0 200p

        * samples where Z1 or Z0 has crossed vdd/2
        let points = length(time)
        let count  = points - 1
        let half   = vecmax(v(vdd)) / 2
        let moment = time[1, points - 1]
        let high1  = v(z1) gt half
        let high0  = v(z0) gt half
        let cross  = abs(high1[1, points - 1] - high1[0, points - 2]) + abs(high0[1, points - 1] - high0[0, points - 2])

        * token 00 passed at the start and kept
        let lost  = (high1[0] eq 1) or (high0[0] eq 1)
        let spare = mean(cross * (moment lt t0)) * count

        * input tokens after each step, and the Z token they give
        compose tokena1 values 1 0 1 0 1 0 0 1 0 1 0 1 0 0 0 1 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0
        compose tokena0 values 0 0 0 0 0 0 1 1 1 1 1 1 1 0 1 1 1 0 0 1 0 1 0 1 0 1 0 0 1 0 1 0
        compose tokenb1 values 1 0 0 1 0 0 1 0 1 1 0 1 1 0 0 0 0 1 1 0 1 1 0 0 0 1 1 1 1 1 0 0
        compose tokenb0 values 0 0 1 1 1 0 0 0 0 1 1 1 0 0 1 0 1 1 0 0 0 1 1 0 1 1 0 1 0 1 1 0
        let token1 = abs(tokena1 - tokenb1)
        let token0 = abs(token1 - abs(tokena1 - tokena0))

        * The second pair has arrived when its ramp crosses vdd/2, and
        * every Z crossing before that is early. After it, crossings
        * beyond the net change of Z (the one expected wire) are extra.
        let second = skew + ramp / 2
        let moved  = 0
        let fewest = points
        let strange = 0
        let k = 0
        while k < 32
          let start  = t0 + k * period
          let opened = (moment ge start) and (moment lt start + second)
          let passed = (moment ge start + second) and (moment lt start + period)
          let moved  = moved + mean(cross * opened) * count
          let first  = floor(mean(time lt start + second) * points + 0.5) - 1
          let final  = floor(mean(time lt start + period) * points + 0.5) - 1
          let turned = abs(high1[final] - high1[first]) + abs(high0[final] - high0[first])
          let lost   = lost + ((high1[final] ne token1[k]) or (high0[final] ne token0[k]))
          let spare  = spare + mean(cross * passed) * count - turned
          let strange = strange + ((v(a1)[final] gt half) ne tokena1[k]) + ((v(a0)[final] gt half) ne tokena0[k])
          let strange = strange + ((v(b1)[final] gt half) ne tokenb1[k]) + ((v(b0)[final] gt half) ne tokenb0[k])
          let seen   = mean(passed) * count
          if seen < fewest
            let fewest = seen
          end
          let k = k + 1
        end

        * one pair alone in the last step: every move is early
        let moved = moved + mean(cross * (moment ge t0 + 32 * period)) * count
        if (time[points - 1] < t0 + 32 * period + held) or (fewest < 4)
          echo "strict_ledrxor: a window lies outside the run at slew $edge skew $delay afirst $order"
          set unseen = 1
        end
        if strange > 0
          echo "strict_ledrxor: inputs differ from the token list at slew $edge skew $delay afirst $order"
          set wrong = 1
        end

        let moved  = floor(moved + 0.5)
        let spare  = floor(spare + 0.5)
        echo "strict_ledrxor: slew $edge skew $delay afirst $order: early $&moved missed $&lost extra $&spare"
        let early  = $early + moved
        let missed = $missed + lost
        let extra  = $extra + spare
        set early  = "$&early"
        set missed = "$&missed"
        set extra  = "$&extra"
      end
    end
  end
end

* A wrong token or an extra move after the second pair counts as well,
* so a cell that never moves fails the row.
let early_crossings = $early
let missed_tokens   = $missed
let extra_moves     = $extra
let early_moves     = early_crossings + missed_tokens + extra_moves
if ($unseen > 0) or ($wrong > 0)
  let early_moves = 1000
end
print early_crossings missed_tokens extra_moves
print early_moves
.endc

.end
