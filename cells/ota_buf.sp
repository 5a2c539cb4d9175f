* ----------------------------------------------------------------
* ota_buf.sp  two-stage Miller OTA, unity-gain buffer
* ----------------------------------------------------------------

* ================================================================
* Amplifier core
* ================================================================
* The inverting input is a port here only so that a testbench can
* break the unity-gain loop at it. The channel uses ota_buf below.
.subckt ota_buf_core inp inn out ib vdda vssa

* bias reference, 5 uA from the bias tree
xmb   ib    ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=2 ad=5   as=5   pd=21  ps=21

* tail, 30 uA
* Wide for a low Vdsat: at ss, -40 C the tail sits near 0.28 V with
* the input at 1.15 V.
xmt   tail  ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=60  l=2 ad=30  as=30  pd=61  ps=61

* input pair
* Bulk is tied to source (isolated p-well) so the body effect does not
* eat the low end of the input range. 800 um2 each because NMOS
* flicker dominates the 10 Hz to 100 kHz noise.
* The p-well to deep n-well junction (about 0.6 pF on tail) is left
* out because the kit's pw2dn diode model stops the operating point
* from converging in ngspice.
xm1   d1    inn   tail  tail  sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 ad=200 as=200 pd=401 ps=401
xm2   d2    inp   tail  tail  sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 ad=200 as=200 pd=401 ps=401

* mirror load
* Vsg is kept near 1.4 V at ss, -40 C so that xm1 stays saturated
* with the output at 2.25 V.
xm3   d1    d1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=60  l=4 ad=30  as=30  pd=61  ps=61
xm4   d2    d1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=60  l=4 ad=30  as=30  pd=61  ps=61

* output stage, 45 uA
xm6   out   d2    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=60  as=60  pd=121 ps=121
xm7   out   ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=90  l=2 ad=45  as=45  pd=91  ps=91

* Miller compensation, 6 pF and 3.4 kOhm
* inp is driven from the 10 pF of the pole after n1, not from n1
* itself. With the 10 kOhm that suited n1's high source impedance the
* loop crossed at 58 MHz with 36 degrees at ff_cold.
xrz   d2    cz    vssa  sky130_fd_pr__res_high_po_0p69 l=7
xcc   cz    out   sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* estimated wire loads
cw_d1   d1    vssa  20f
cw_d2   d2    vssa  30f
cw_tail tail  vssa  20f
cw_out  out   vssa  20f

.ends ota_buf_core

* ================================================================
* Unity-gain buffer
* ================================================================
.subckt ota_buf inp out ib vdda vssa
xcore inp out out ib vdda vssa ota_buf_core
.ends ota_buf
