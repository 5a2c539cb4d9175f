cmult_ratio  multiplication ratio of one multiplier at 10 kHz
* ----------------------------------------------------------------
* cmult_ratio.sp  Ceq / C1 of one multiplier under mismatch
* ----------------------------------------------------------------
* n is driven through 64 kOhm and the current into n is sensed by
* vsense. C1 is taken at its drawn 8 pF, so ratio is Ceq / 8 pF.
.include cells/cmult.sp
.param code=5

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

* ---- drive through RF --------------------------------------------
vin    src 0 dc 1.7 ac 1
rf     src drive 64k
vsense drive n 0
* every loop's sense pin joined to its node, as in the channel
xdut   n n yin yin z z yout yout zo zo vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda 0 cmult
cw_n   n 0 100f

.control
ac lin 1 10k 10k
let ceq = imag(i(vsense)/v(n))/(2*pi*10e3)
let ratio = ceq/8e-12
echo "ratio = $&ratio"
let ceq_pf = ceq*1e12
echo "ceq_pf = $&ceq_pf"
.endc
.end
