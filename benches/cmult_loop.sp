cmult_loop  multiplier loop gain at n1 and n2, codes 0 and 15
* ----------------------------------------------------------------
* cmult_loop.sp  multiplier loops broken at n by Tian's probe
* ----------------------------------------------------------------
* Each multiplier is broken between its output conveyor's X (nx) and
* node n. n1 sees RF from the source and ota_buf's input; n2 sees RF
* driven by ota_buf and adc_drv's input, with the sampler tracking.
.include cells/cmult.sp

* ---- supply, references and source -------------------------------
vdd   vdda 0 {vdd}
vin   src 0 dc 1.7
rsrc  src in 200
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
iref  vdda iref 10u
* every trim bit high (top = 1) opens its switch: code 15
.param top=0
vt3   t3 0 {top*vccd}
vt2   t2 0 {top*vccd}
vt1   t1 0 {top*vccd}
vt0   t0 0 {top*vccd}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k
xbias iref ib_buf ib_drv ib_in1 ib_out1 ib_in2 ib_out2 vdda 0 bias_tree

* ---- first section with its probe --------------------------------
xrf1_1 in    rf1_1 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_2 rf1_1 rf1_2 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_3 rf1_2 rf1_3 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_4 rf1_3 n1    0 sky130_fd_pr__res_high_po_0p69 l=32.86
xcm1   n1 nx1 vcm trim3 trim2 trim1 trim0 ib_in1 ib_out1 vdda 0 cmult_core
vp1    n1 nx1 dc 0 ac 0
ip1    0 nx1 dc 0 ac 0
xbuf   n1 b1 ib_buf vdda 0 ota_buf

* ---- second section with its probe -------------------------------
xrf2_1 b1    rf2_1 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_2 rf2_1 rf2_2 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_3 rf2_2 rf2_3 0 sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_4 rf2_3 n2    0 sky130_fd_pr__res_high_po_0p69 l=32.86
xcm2   n2 nx2 vcm trim3 trim2 trim1 trim0 ib_in2 ib_out2 vdda 0 cmult_core
vp2    n2 nx2 dc 0 ac 0
ip2    0 nx2 dc 0 ac 0
xdrv   n2 out ib_drv vdda 0 adc_drv
vsamp  sampsrc 0 {vdd}
rsamp  sampsrc samp 50
xsamp  out cs samp vdda 0 sampler

* ---- wiring as in the channel ------------------------------------
cw_n1 n1 0 100f
cw_b1 b1 0 100f
cw_n2 n2 0 100f
cw_out out 0 200f

.control
set filetype=binary
set appendwrite
let code = 0
while code < 2
  if code = 1
    alterparam top=1
    reset
  end
  alter vp1 acmag=1
  ac dec 40 1k 200meg
  write loop.raw v(n1) v(nx1) i(vp1)
  alter vp1 acmag=0
  alter ip1 acmag=1
  ac dec 40 1k 200meg
  write loop.raw v(n1) v(nx1) i(vp1)
  alter ip1 acmag=0
  alter vp2 acmag=1
  ac dec 40 1k 200meg
  write loop.raw v(n2) v(nx2) i(vp2)
  alter vp2 acmag=0
  alter ip2 acmag=1
  ac dec 40 1k 200meg
  write loop.raw v(n2) v(nx2) i(vp2)
  alter ip2 acmag=0
  let code = code + 1
end
.endc
.end
