* encoding_missing_hold.sp
* ----------------------------------------------------------------------
* Encoding skews with one hold value left out
* ----------------------------------------------------------------------

.param slew = 0.02n
.param setup_rising_typ   = 0.05n   setup_rising_slow   = 0.08n
.param setup_falling_typ  = 0.05n   setup_falling_slow  = 0.08n
.param hold_rising_typ    = 0.30n   hold_rising_slow    = 0.45n
.param hold_falling_typ   = 0.30n

.end
