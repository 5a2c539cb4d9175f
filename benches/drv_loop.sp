drv_loop  adc_drv loop gain in the whole channel, sampler gate closed and open
* ----------------------------------------------------------------
* drv_loop.sp  driver loop broken at its inverting input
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

* ---- gate closed (tracking), then open ---------------------------
foreach level 1 0
  alterparam gate=$level
  reset
  alter vp_drv acmag=1
  ac dec 20 100 1g
  write drv_loop.raw v(inn2) v(out) i(vp_drv)
  alter vp_drv acmag=0
  alter ip_drv acmag=1
  ac dec 20 100 1g
  write drv_loop.raw v(inn2) v(out) i(vp_drv)
  alter ip_drv acmag=0
end
.endc
.end
