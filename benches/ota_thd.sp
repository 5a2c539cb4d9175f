ota_thd: ota_buf tracking over 1.15 to 2.25 V and 1 kHz THD
* ----------------------------------------------------------------
* ota_thd.sp  ota_buf input range and distortion
* ----------------------------------------------------------------

* ================================================================
* Supplies and references
* ================================================================
vdd    vdda    0       {vdd}
vcm    vcmsrc  0       1.7
rcm    vcmsrc  vcm     10
ibias  vdda    ib      5u

* ================================================================
* Source, buffer and load
* ================================================================
* 800 mVpp at 1 kHz about 1.7 V, through the first section's RF
vsrc   src     0       dc 1.7  sin(1.7 0.4 1k)
xrin   src     n1      0       sky130_fd_pr__res_high_po_0p69 l=134.8
xdut   n1      out     ib      vdda    0       ota_buf

xrout  out     n2      0       sky130_fd_pr__res_high_po_0p69 l=134.8
cmult  n2      vcm     80p
cwire  out     0       0.5p

.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control

* ----------------------------------------------------------------
* Tracking error over the input range
* ----------------------------------------------------------------
dc vsrc 1.15 2.25 0.01
let err = abs(v(out) - v(n1))*1e3
let err_max = vecmax(err)
echo "track_err_mv = $&err_max"

* ----------------------------------------------------------------
* THD of a 1 kHz tone, harmonics 2 to 5
* ----------------------------------------------------------------
* Two periods settle, then four periods are taken on a 1 us grid.
tran 1u 6m 2m 1u
linearize v(out)
let t = time - 2m
let x = v(out) - mean(v(out))
let w = 2*pi*1k
let a1 = mean(x*cos(w*t))
let b1 = mean(x*sin(w*t))
let a2 = mean(x*cos(2*w*t))
let b2 = mean(x*sin(2*w*t))
let a3 = mean(x*cos(3*w*t))
let b3 = mean(x*sin(3*w*t))
let a4 = mean(x*cos(4*w*t))
let b4 = mean(x*sin(4*w*t))
let a5 = mean(x*cos(5*w*t))
let b5 = mean(x*sin(5*w*t))
let fund = a1^2 + b1^2
let harm = a2^2 + b2^2 + a3^2 + b3^2 + a4^2 + b4^2 + a5^2 + b5^2
let thd = 10*log10(harm/fund)
let amp = 2*sqrt(fund)
echo "amp_v = $&amp"
echo "thd_dbc = $&thd"
.endc

.end
