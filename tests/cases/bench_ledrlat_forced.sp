* bench_ledrlat_forced.sp
* ----------------------------------------------------------------------
* One early move forced onto Q0 of LEDRLAT
* ----------------------------------------------------------------------

* Q0 pulled to VDD through 100 ohm 0.5 ns before the second edge of
* step 1 (token 01), until the latch drives it there itself; only in
* the run with D first and 1 ns edges, so the deck sees one early move
.param forced = {slew > 0.5n ? (dfirst > 0.75 ? 1 : 0) : 0}
vforce  force  0  pwl(0 0
+                     {t0 + period + skew - 0.5n}  0
+                     {t0 + period + skew - 0.4n}  {forced}
+                     {t0 + 2*period}              {forced}
+                     {t0 + 2*period + 100p}       0)
bforce  vdd  q0  i = v(force) * (v(vdd) - v(q0)) / 100
