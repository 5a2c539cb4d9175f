tian_loop.sp  known loop for the Tian probe test
* ----------------------------------------------------------------
* tian_loop.sp  inverting gain of 100 with a 1 MHz pole
* ----------------------------------------------------------------
* Closed, the loop gain at DC is 100 * (100k || 50k) / (10k + 100k || 50k)
* = 76.92, with the pole at 1 MHz. The probe sits between b (forward)
* and a (return).
e1   m  0 b 0 -100
rp   m  mp 1k
cp   mp 0 159.155p
e2   mo 0 mp 0 1
rout mo a 10k
ra   a  0 100k
vi   b  a dc 0 ac 0
ii   0  a dc 0 ac 0
rl   b  0 50k
cl   b  0 1p

.control
set filetype=ascii
alter vi acmag=1
ac dec 20 1k 100meg
write tian_loop.raw v(b) v(a) i(vi)
alter vi acmag=0
alter ii acmag=1
set appendwrite
ac dec 20 1k 100meg
write tian_loop.raw v(b) v(a) i(vi)
.endc
.end
