* bench_ledrxor_forced_b.sp
* ----------------------------------------------------------------------
* One early move forced onto Z1 with B leading
* ----------------------------------------------------------------------

* Z1 pulled to VSS through 100 ohm from 0.5 ns before A starts in step
* 5 (token 00) until well after the cell drives it there itself. Only
* the run with B first, 1 ns skew and 20 ps edges is forced.
.param forced = {slew < 0.1n ? (afirst < 0.5 ? (skew > 0.5n ? (skew < 2n ? 1 : 0) : 0) : 0) : 0}
vforce  force  0  pwl(0 0
+                     {t0 + 5*period + skew - 0.5n}  0
+                     {t0 + 5*period + skew - 0.4n}  {forced}
+                     {t0 + 6*period - 1n}           {forced}
+                     {t0 + 6*period - 0.9n}         0)
bforce  z1  vss  i = v(force) * v(z1) / 100
