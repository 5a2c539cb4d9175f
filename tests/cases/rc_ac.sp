rc_ac.sp  two-pole R-C ladder for the raw-file reader tests
* ----------------------------------------------------------------
* rc_ac.sp  two-pole R-C ladder, raw-file source
* ----------------------------------------------------------------
vin in 0 dc 0 ac 1
r1 in a 1k
c1 a 0 10n
r2 a b 10k
c2 b 0 100p

.control
ac dec 10 100 10meg
write rc_ac.raw v(a) v(b)
set filetype=ascii
write rc_ac_ascii.raw v(a) v(b)
.endc
.end
