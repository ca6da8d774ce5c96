* bench_ledrxor_forced_a.sp
* ----------------------------------------------------------------------
* One early move forced onto Z0 with A leading
* ----------------------------------------------------------------------

* Z0 pulled to VDD through 100 ohm from 0.5 ns before B starts in step
* 3 (token 11) until well after the cell drives it there itself. Only
* the run with A first, 3 ns skew and 1 ns edges is forced.
.param forced = {slew > 0.5n ? (afirst > 0.5 ? (skew > 2n ? 1 : 0) : 0) : 0}
vforce  force  0  pwl(0 0
+                     {t0 + 3*period + skew - 0.5n}  0
+                     {t0 + 3*period + skew - 0.4n}  {forced}
+                     {t0 + 4*period - 1n}           {forced}
+                     {t0 + 4*period - 0.9n}         0)
bforce  vdd  z0  i = v(force) * (v(vdd) - v(z0)) / 100
