ota_loop  ota_buf loop gain in the whole channel
* ----------------------------------------------------------------
* ota_loop.sp  buffer loop broken at its inverting input
* ----------------------------------------------------------------
.include cells/cmult.sp
.include cells/ormcap.sp
.include benches/channel_probed.inc
.param code=5
.param gate=1
.param outer=1

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

.control
set filetype=binary
set appendwrite
alter vp_ota acmag=1
ac dec 20 100 1g
write ota_loop.raw v(inn1) v(b1) i(vp_ota)
alter vp_ota acmag=0
alter ip_ota acmag=1
ac dec 20 100 1g
write ota_loop.raw v(inn1) v(b1) i(vp_ota)
.endc
.end
