vcii_noise: X current noise of vcii_p and vcii_m with X at an AC ground
* ----------------------------------------------------------------
* vcii_noise.sp  conveyor X current noise and Y voltage noise
* ----------------------------------------------------------------

vdd    vdda   0      {vdd}
vss    vssa   0      0
vcmsrc vcms   0      1.7
rcm    vcms   vcm    10
iref   vdda   ib     5u
irefm  vdda   ibm    5u

* Y fed as in the multiplier, through C1 (8 pF) and Rs (20 kOhm)
vsig   sig    0      dc 1.7 ac 1
xc1    sig    c1     sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrs    c1     y      vssa sky130_fd_pr__res_high_po w=1 l=60.6

xdut   y      x      z      vcm    ib     vdda   vssa   vcii_p

* X held at vcm by a source, its current read out as a voltage (1 V/A)
vx     x      0      1.7
hx     ix     0      vx     1
rix    ix     0      1meg

* Z into R2 (50 kOhm) to vcm
xr2    z      vcm    vssa sky130_fd_pr__res_high_po w=1 l=152.9

* vcii_m with Y fed through R2 (50 kOhm) from vcm, X held the same way.
* The figures for vcii_m include the thermal noise of R2 (0.57 pA/rtHz).
xr2m   vcm    ym     vssa sky130_fd_pr__res_high_po w=1 l=152.9
xdutm  ym     xm     zm     vcm    ibm    vdda   vssa   vcii_m
vxm    xm     0      1.7
hxm    ixm    0      vxm    1
rixm   ixm    0      1meg

.control
set noaskquit

noise v(ix) vsig dec 10 10 1e6
setplot previous
* .meas does not work on noise plots: 10 points a decade from 10 Hz put
* 1 kHz at index 20 and 100 kHz at index 40
let in_pa  = onoise_spectrum * 1e12
let in1k   = in_pa[20]
let in100k = in_pa[40]
echo "in_x_1k_pa = $&in1k"
echo "in_x_100k_pa = $&in100k"

* Y voltage noise, the Y amplifier's as held by the loop
noise v(y) vsig dec 10 10 1e6
setplot previous
let vn_nv  = onoise_spectrum * 1e9
let vy100k = vn_nv[40]
echo "vn_y_100k_nv = $&vy100k"

* the same for vcii_m (the input source only names the analysis)
noise v(ixm) vsig dec 10 10 1e6
setplot previous
let inm_pa  = onoise_spectrum * 1e12
let inm1k   = inm_pa[20]
let inm100k = inm_pa[40]
echo "in_xout_1k_pa = $&inm1k"
echo "in_xout_100k_pa = $&inm100k"

noise v(ym) vsig dec 10 10 1e6
setplot previous
let vnm_nv  = onoise_spectrum * 1e9
let vym100k = vnm_nv[40]
echo "vn_yout_100k_nv = $&vym100k"
.endc

.end
