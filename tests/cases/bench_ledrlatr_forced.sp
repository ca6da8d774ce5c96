* bench_ledrlatr_forced.sp
* ----------------------------------------------------------------------
* One early move forced onto Q0 of LEDRLATR, RN high
* ----------------------------------------------------------------------

* Q0 pulled to VSS through 100 ohm 0.5 ns before the second edge of
* step 4 (token 00), until the latch drives it there itself, and only in
* the run with S first and 200 ps edges, so the deck sees one early move
.param forced = {slew > 0.1n ? (slew < 0.5n ? (dfirst < 0.25 ? 1 : 0) : 0) : 0}
vforce  force  0  pwl(0 0
+                     {t0 + 4*period + skew - 0.5n}  0
+                     {t0 + 4*period + skew - 0.4n}  {forced}
+                     {t0 + 5*period}                {forced}
+                     {t0 + 5*period + 100p}         0)
bforce  q0  vss  i = v(force) * v(q0) / 100
