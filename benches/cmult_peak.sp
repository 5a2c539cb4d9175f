cmult_peak  DC shift of n under full-scale tones above the band
* ----------------------------------------------------------------
* cmult_peak.sp  out-of-band tones through one multiplier
* ----------------------------------------------------------------
* A 0.5 V tone at 1 MHz and at 5 MHz drives n through RF. Clipping of
* the input conveyor on the large current peaks would leave a DC
* shift at n, which the sampler folds into the band. The mean of n
* over the last 10 us is compared with a run without the tone.
.include cells/cmult.sp
.param code=5
.param amp=0 freq=1meg

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

* ---- supply, references and bias ---------------------------------
vdd    vdda 0 {vdd}
vvcm   vcmsrc 0 1.7
rvcm   vcmsrc vcm 10
iin    vdda ib_in 5u
iout   vdda ib_out 5u

* ---- trim pins ----------------------------------------------------
vt3    t3 0 {vccd*floor(code/8)}
vt2    t2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vt1    t1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vt0    t0 0 {vccd*(code-2*floor(code/2))}
rt3    t3 trim3 1k
rt2    t2 trim2 1k
rt1    t1 trim1 1k
rt0    t0 trim0 1k

* ---- tone through RF ---------------------------------------------
vin    src 0 dc 1.7 sin(1.7 {amp} {freq})
xrf_1  src  rf_1 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_2  rf_1 rf_2 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_3  rf_2 rf_3 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_4  rf_3 n    0 sky130_fd_pr__res_high_po_0p69 l=32.86
* every loop's sense pin joined to its node, as in the channel
xdut   n n yin yin z z yout yout zo zo vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda 0 cmult
cw_n   n 0 100f

.control
save v(n)
tran 1n 30u 0 2n
meas tran quiet avg v(n) from=20u to=30u
alterparam amp=0.5
reset
tran 1n 30u 0 2n
meas tran tone1 avg v(n) from=20u to=30u
alterparam freq=5meg
reset
tran 0.5n 30u 0 1n
meas tran tone5 avg v(n) from=20u to=30u
let shift1 = abs(tran2.tone1 - tran1.quiet)*1e3
let shift5 = abs(tran3.tone5 - tran1.quiet)*1e3
let worst = shift1
if shift5 > shift1
  let worst = shift5
end
echo "shift_1m_mv = $&shift1"
echo "shift_5m_mv = $&shift5"
echo "shift_mv = $&worst"
.endc
.end
