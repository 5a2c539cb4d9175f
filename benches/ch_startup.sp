ch_startup  channel start-up from a 10 us supply ramp
* ----------------------------------------------------------------
* ch_startup.sp  supply ramp from zero, sampler tracking
* ----------------------------------------------------------------
* Every node starts at zero (uic). The reference current and vcm
* ramp with the supply, as they would from the converter's side.
.include cells/cmult.sp
.include cells/ormcap.sp
.param code=5

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

* ---- supplies and references ramp together -----------------------
vdd   vdda 0 pwl(0 0 10u {vdd})
vdds  vdds 0 pwl(0 0 10u {vdd})
vvcm  vcmsrc 0 pwl(0 0 10u 1.7)
rvcm  vcmsrc vcm 10
iref  vdda iref pwl(0 0 10u 10u)

* ---- trim pins at the fixed code, from the core supply -----------
vt3   t3 0 pwl(0 0 10u {vccd*floor(code/8)})
vt2   t2 0 pwl(0 0 10u {vccd*(floor(code/4)-2*floor(code/8))})
vt1   t1 0 pwl(0 0 10u {vccd*(floor(code/2)-2*floor(code/4))})
vt0   t0 0 pwl(0 0 10u {vccd*(code-2*floor(code/2))})
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- input held at mid-span ---------------------------------------
vin   src 0 dc 1.7
rsrc  src in 200

* ---- channel, sampler held in track ------------------------------
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0 ormcap
rsamp vdds samp 50
xsamp out cs samp vdds 0 sampler

.control
set filetype=binary
save v(out)
tran 20n 400u 0 100n uic
write ch_startup.raw v(out)
.endc
.end
