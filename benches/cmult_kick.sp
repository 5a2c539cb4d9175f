cmult_kick  current kick at n of one multiplier
* ----------------------------------------------------------------
* cmult_kick.sp  ring-down of the multiplier loop after a kick
* ----------------------------------------------------------------
* A 1 uA, 50 ns current pulse (50 fC) lands on n, which RF holds
* to a quiet source. The multiplier must bring n back with little
* ringing on top of the slow RF Ceq decay.
.include cells/cmult.sp
.param code=15

* ---- supply, references and bias ---------------------------------
vdd    vdda 0 {vdd}
vvcm   vcmsrc 0 1.7
rvcm   vcmsrc vcm 10
iin    vdda ib_in 5u
iout   vdda ib_out 5u

* ---- code 15, the loop's highest gain ----------------------------
vt3    t3 0 {vccd}
vt2    t2 0 {vccd}
vt1    t1 0 {vccd}
vt0    t0 0 {vccd}
rt3    t3 trim3 1k
rt2    t2 trim2 1k
rt1    t1 trim1 1k
rt0    t0 trim0 1k

* ---- n held by RF, kicked by the bench ---------------------------
vin    src 0 dc 1.7
xrf_1  src  rf_1 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_2  rf_1 rf_2 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_3  rf_2 rf_3 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf_4  rf_3 n    0 sky130_fd_pr__res_high_po_0p69 l=32.86
* every loop's sense pin joined to its node, as in the channel
xdut   n n yin yin z z yout yout zo zo vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda 0 cmult
cw_n   n 0 100f
ikick  0 n pulse(0 1u 2u 2n 2n 50n 1)

.control
save v(n)
tran 0.5n 12u 0 1n
write kick.raw v(n)
.endc
.end
