* bench_ledrlatr_reset_glitch.sp
* ----------------------------------------------------------------------
* One glitch forced onto Q0 of LEDRLATR while RN is low
* ----------------------------------------------------------------------

* Q0 pulled to VSS through 100 ohm for 300 ps, 5 ns into reset step 23
* (T = 11, D and S moving), while the reset drives it high, and only in the
* run with both edges at once and 1 ns edges, so the deck sees two moves
.param glitch = {slew > 0.5n ? (dfirst > 0.25 ? (dfirst < 0.75 ? 1 : 0) : 0) : 0}
vglitch  pull  0  pwl(0 0
+                     {tr + 23*period + 5n}     0
+                     {tr + 23*period + 5.05n}  {glitch}
+                     {tr + 23*period + 5.3n}   {glitch}
+                     {tr + 23*period + 5.35n}  0)
bglitch  q0  vss  i = v(pull) * v(q0) / 100
