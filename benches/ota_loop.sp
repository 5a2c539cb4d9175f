ota_loop: loop gain of ota_buf in its unity-gain loop
* ----------------------------------------------------------------
* ota_loop.sp  ota_buf loop gain by Tian's probe
* ----------------------------------------------------------------

.param vsw=1 isw=0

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
* 64 kOhm of res_high_po from a 1.7 V source, as the first section's RF
vsrc   src     0       1.7
xrin   src     n1      0       sky130_fd_pr__res_high_po_0p69 l=134.8

xdut   n1      inn     out     ib      vdda    0       ota_buf_core

* Tian's probe in the feedback wire: voltage in series, current into inn
vprobe inn     out     dc 0    ac {vsw}
iprobe 0       inn     dc 0    ac {isw}

* second section's RF into an ideal 80 pF for the multiplier, plus wiring
xrout  out     n2      0       sky130_fd_pr__res_high_po_0p69 l=134.8
cmult  n2      vcm     80p
cwire  out     0       0.5p

.control
op
let iq = -i(vdd)*1e6
echo "iq_ua = $&iq"

* voltage injection, then current injection
ac dec 40 1 1g
alterparam vsw=0
alterparam isw=1
reset
ac dec 40 1 1g

let i1 = ac1.i(vprobe)
let i2 = ac2.i(vprobe)
let v1 = ac1.v(inn)
let v2 = ac2.v(inn)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg when loop_db=0 fall=1
meas ac gain_dc find loop_db at=1
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_dc"
.endc

.end
