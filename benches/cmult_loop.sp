cmult_loop  multiplier loops at n1 and n2 in the whole channel
* ----------------------------------------------------------------
* cmult_loop.sp  multiplier loops broken at n, trim code, 0 and 15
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
set vectors = ( v(n1) v(nx1) i(vp_m1) v(n2) v(nx2) i(vp_m2) )

* ---- process's trim code, then the ends of the range -------------
foreach setting 99 0 15
  if $setting < 16
    alterparam code=$setting
    reset
  end
  foreach loop m1 m2
    alter vp_$loop acmag=1
    ac dec 20 1k 300meg
    write cmult_loop.raw $vectors
    alter vp_$loop acmag=0
    alter ip_$loop acmag=1
    ac dec 20 1k 300meg
    write cmult_loop.raw $vectors
    alter ip_$loop acmag=0
  end
end
.endc
.end
