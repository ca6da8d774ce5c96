* bench_ledrlat_glitch.sp
* ----------------------------------------------------------------------
* One glitch forced onto Q0 after a LEDRLAT pass
* ----------------------------------------------------------------------

* Q0 pulled to VSS through 100 ohm for 300 ps, 2 ns after the second
* edge of step 2 (token 11), while the latch drives it high; only in
* the run with S first and 20 ps edges, so the deck sees two extra moves
.param glitch = {slew < 0.1n ? (dfirst < 0.25 ? 1 : 0) : 0}
vglitch  pull  0  pwl(0 0
+                     {t0 + 2*period + skew + 2n}     0
+                     {t0 + 2*period + skew + 2.05n}  {glitch}
+                     {t0 + 2*period + skew + 2.3n}   {glitch}
+                     {t0 + 2*period + skew + 2.35n}  0)
bglitch  q0  vss  i = v(pull) * v(q0) / 100
