* bench_ledrxor_glitch.sp
* ----------------------------------------------------------------------
* One glitch forced onto Z0 after the second pair
* ----------------------------------------------------------------------

* Z0 pulled to VDD through 100 ohm for 300 ps, 2 ns after A starts in
* step 2 (token 10, Z0 stays low). Only the run with B first, 300 ps
* skew and 200 ps edges is pulled, so the deck sees two extra moves.
.param glitch = {slew > 0.1n ? (slew < 0.5n ? (afirst < 0.5 ? (skew < 0.5n ? (skew > 0.1n ? 1 : 0) : 0) : 0) : 0) : 0}
vglitch  pull  0  pwl(0 0
+                     {t0 + 2*period + skew + 2n}     0
+                     {t0 + 2*period + skew + 2.05n}  {glitch}
+                     {t0 + 2*period + skew + 2.3n}   {glitch}
+                     {t0 + 2*period + skew + 2.35n}  0)
bglitch  vdd  z0  i = v(pull) * (v(vdd) - v(z0)) / 100
