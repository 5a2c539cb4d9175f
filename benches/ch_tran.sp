ch_tran  sampled 1 kHz tone through the channel
* ----------------------------------------------------------------
* ch_tran.sp  1 kHz, 800 mVpp tone sampled at 1 MS/s
* ----------------------------------------------------------------
* The record is 1000 samples of one whole cycle after 100 us of
* settling. The sampler's clock inverter has its own supply, so
* i(vdd) is the channel's own current.
.include cells/cmult.sp
.include cells/ormcap.sp
.param code=5

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

* the held sample floats on cs, so the default 1e-3 relative tolerance
* (1.7 mV there) would leave numerical steps as large as the harmonics
.option reltol=1e-4

* ---- supplies and references -------------------------------------
vdd   vdda 0 {vdd}
vdds  vdds 0 {vdd}
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
iref  vdda iref 10u

* ---- trim pins at the fixed code ---------------------------------
vt3   t3 0 {vccd*floor(code/8)}
vt2   t2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vccd*(code-2*floor(code/2))}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- tone through a 200 Ohm source -------------------------------
vin   src 0 dc 1.7 sin(1.7 0.4 1k)
rsrc  src in 200

* ---- channel and the converter's sampling network ----------------
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0 ormcap
vsamp sampsrc 0 pulse(0 {vdd} 0 2n 2n 496n 1u)
rsamp sampsrc samp 50
xsamp out cs samp vdds 0 sampler

* The sampler's edges set the time step. A 100 ns ceiling in the hold
* phase gave the same gain and 0.03 dB of THD against 20 ns at tt, in
* three quarters of the points.
.control
set filetype=binary
save v(cs) i(vdd)
tran 5n 1.1m 0 100n
write ch_tran.raw v(cs) i(vdd)
.endc
.end
