vcii_ports: port figures of vcii_p and vcii_m with the multiplier loads
* ----------------------------------------------------------------
* vcii_ports.sp  conveyor port figures and loops, stand-in loads
* ----------------------------------------------------------------

* ================================================================
* Supplies, analog ground and bias
* ================================================================
vdd    vdda   0      {vdd}
vddo   vddao  0      {vdd}
vddl   vddal  0      {vdd}
vss    vssa   0      0
vcmsrc vcms   0      1.7
rcm    vcms   vcm    10
iref1  vdda   ib_in  5u
iref2  vddao  ib_out 5u
iref3  vddal  ibo_in 5u
iref4  vddal  ibo_out 5u

* ================================================================
* Closed cells: vcii_p with the multiplier loads
* ================================================================
* source at vcm through C1 (8 pF MIM) and Rs (20 kOhm)
vsig   sig    0      dc 1.7 ac 0
xc1    sig    c1     sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrs    c1     yl_in  vssa sky130_fd_pr__res_high_po w=1 l=60.6
viy_in yl_in  y_in   0

xin    y_in   x_in   z_in   vcm    ib_in  vdda   vssa   vcii_p

* node N: R3 (450 kOhm) and CN to vcm
vix_in xl_in  x_in   0
xr3    xl_in  vcm    vssa sky130_fd_pr__res_high_po w=1 l=1383.4
cn     xl_in  vcm    0.5p

* R2 (50 kOhm) from Z of xin into Y of xout
xr2    z_in   yl_out vssa sky130_fd_pr__res_high_po w=1 l=152.9
viy_out yl_out y_out 0

* ================================================================
* Closed cells: vcii_m, X on node n
* ================================================================
xout   y_out  x_out  z_out  vcm    ib_out vddao  vssa   vcii_m

vix_out nl    x_out  0
xrf    nl     nsrc   vssa sky130_fd_pr__res_high_po w=1 l=196.7
vnsrc  nsrc   0      1.7
cpar   nl     0      0.3p

* ================================================================
* Open cores with the same loads
* ================================================================
* Each loop runs through a probe between the driving node and the
* core's sense pin (ys, zs), so nothing else differs from the cells.
* The cores come in with the cell files, which the closed cells above
* pull into the run.
vsigo  sigo   0      1.7
xc1o   sigo   c1o    sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xrso   c1o    yo_in  vssa sky130_fd_pr__res_high_po w=1 l=60.6

xino   yo_in  ys_in  xo_in  zo_in  zs_in  vcm    ibo_in vddal  vssa   vcii_p_core

xr3o   xo_in  vcm    vssa sky130_fd_pr__res_high_po w=1 l=1383.4
cno    xo_in  vcm    0.5p
xr2o   zo_in  yo_out vssa sky130_fd_pr__res_high_po w=1 l=152.9

xouto  yo_out ys_out xo_out zo_out zs_out vcm    ibo_out vddal vssa   vcii_m_core

xrfo   xo_out nsrco  vssa sky130_fd_pr__res_high_po w=1 l=196.7
vnsrco nsrco  0      1.7
cparo  xo_out 0      0.3p

* ================================================================
* Loop probes
* ================================================================
vt_ys_in  ys_in  yo_in  dc 0 ac 0
it_ys_in  0      ys_in  dc 0 ac 0
vt_zs_in  zs_in  zo_in  dc 0 ac 0
it_zs_in  0      zs_in  dc 0 ac 0
vt_ys_out ys_out yo_out dc 0 ac 0
it_ys_out 0      ys_out dc 0 ac 0
vt_zs_out zs_out zo_out dc 0 ac 0
it_zs_out 0      zs_out dc 0 ac 0

.control
set noaskquit

* ================================================================
* Operating point
* ================================================================
op
* each supply also feeds its cell's 5 uA bias input
let iq_in  = -i(vdd)  * 1e6
let iq_out = -i(vddo) * 1e6
let vy_in  = (v(y_in)  - v(vcm)) * 1e3
let vy_out = (v(y_out) - v(vcm)) * 1e3
echo "iq_in_ua = $&iq_in"
echo "iq_out_ua = $&iq_out"
echo "vy_in_off_mv = $&vy_in"
echo "vy_out_off_mv = $&vy_out"

* ================================================================
* Port figures
* ================================================================
alter vsig acmag=1
ac dec 40 1e3 1e9
alter vsig acmag=0

let alpha_i = i(vix_in) / i(viy_in)
let alpha_o = i(vix_out) / i(viy_out)
let alpha_im = mag(alpha_i)
let alpha_om = mag(alpha_o)
let zy_in = mag(v(y_in) / i(viy_in))
let beta = v(z_in) / v(x_in)
let beta_m = mag(beta)

meas ac a_in  find alpha_im at=1e4
meas ac a_out find alpha_om at=1e4
meas ac bz    find beta_m   at=1e4
meas ac zy5   find zy_in    at=5e6
* the multiplier loop crosses over at 1.7 to 3.1 MHz over the corners
meas ac zy3   find zy_in    at=3e6
let a_in_half  = a_in  / sqrt(2)
let a_out_half = a_out / sqrt(2)
meas ac f_in  when alpha_im=a_in_half  fall=1
meas ac f_out when alpha_om=a_out_half fall=1

* signed values show the polarity: +1 for vcii_p, -1 for vcii_m
let s_in  = a_in  * real(alpha_i[0]) / abs(real(alpha_i[0]))
let s_out = a_out * real(alpha_o[0]) / abs(real(alpha_o[0]))
let zy_kohm = zy5 / 1e3
let bw_in  = f_in / 1e6
let bw_out = f_out / 1e6
echo "alpha_in = $&s_in"
echo "alpha_out = $&s_out"
echo "bw_in_mhz = $&bw_in"
echo "bw_out_mhz = $&bw_out"
echo "beta_z = $&bz"
echo "zy_kohm = $&zy_kohm"
let zy_xover_kohm = zy3 / 1e3
echo "zy_xover_kohm = $&zy_xover_kohm"

* ================================================================
* Loop gains
* ================================================================
* T = (Tv Ti - 1) / (Tv + Ti + 2) from the voltage and current runs
set pmlist = ( )
foreach loop ys_in zs_in ys_out zs_out
  alter vt_$loop acmag=1
  ac dec 40 1e3 1e9
  set vplot = $curplot
  alter vt_$loop acmag=0
  alter it_$loop acmag=1
  ac dec 40 1e3 1e9
  alter it_$loop acmag=0

  let tv = (1 - {$vplot}.v($loop)) / {$vplot}.v($loop)
  let ci = i(vt_$loop)
  let ti = ci / (1 - ci)
  let t  = (tv*ti - 1) / (tv + ti + 2)
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  * judge the first and the last unity crossing, in case the gain wanders near 1
  meas ac fc  when tm=1 fall=1
  meas ac phc find tp at=fc
  meas ac fcl when tm=1 fall=last
  meas ac phl find tp at=fcl
  let pm  = 180 + phc
  let pml = 180 + phl
  if pml < pm
    let pm = pml
    let fc = fcl
  end
  let fcm = fc / 1e6
  let t0  = tm[0]
  echo "loop $loop: dc gain $&t0, crossover $&fcm MHz"
  set pmlist = ( $pmlist $&pm )
  set pm_$loop = $&pm
end

echo "pm_yin_deg = $pm_ys_in"
echo "pm_zin_deg = $pm_zs_in"
echo "pm_yout_deg = $pm_ys_out"
echo "pm_zout_deg = $pm_zs_out"
compose pms values $pmlist
let worst = vecmin(pms)
echo "pm_deg = $&worst"
.endc

.end
