vcii_loop  conveyor Y and Z loops in both multipliers of the whole channel
* ----------------------------------------------------------------
* vcii_loop.sp  conveyor loops broken in place at the trim code
* ----------------------------------------------------------------
.include cells/cmult.sp
.include cells/ormcap.sp
.include benches/channel_probed.inc
.param code=5
.param gate=1
.param outer=0

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

.control
set filetype=binary
set appendwrite
set vectors = ( v(ysin1) v(yin1) i(vp_yi1) v(zsin1) v(z1) i(vp_zi1) v(ysout1) v(yout1) i(vp_yo1) v(zsout1) v(zo1) i(vp_zo1) v(ysin2) v(yin2) i(vp_yi2) v(zsin2) v(z2) i(vp_zi2) v(ysout2) v(yout2) i(vp_yo2) v(zsout2) v(zo2) i(vp_zo2) )

foreach loop yi1 zi1 yo1 zo1 yi2 zi2 yo2 zo2
  alter vp_$loop acmag=1
  ac dec 20 10k 1g
  write vcii_loop.raw $vectors
  alter vp_$loop acmag=0
  alter ip_$loop acmag=1
  ac dec 20 10k 1g
  write vcii_loop.raw $vectors
  alter ip_$loop acmag=0
end
.endc
.end
