bias_check: bias_tree output currents, compliance and start-up
* ----------------------------------------------------------------
* bias_check.sp  bias_tree currents, compliance and start-up
* ----------------------------------------------------------------

* ================================================================
* Supply and reference
* ================================================================
* Both ramp from zero over 10 us in the transient. The operating
* point and the sweep use their DC values.
vdd    vdda    0       dc {vdd}  pwl(0 0 10u {vdd})
iref   vdda    iref    dc 10u    pwl(0 0 10u 10u)

xdut   iref    ob1 ob2 ob3 ob4 ob5 ob6  vdda  0  bias_tree

* ================================================================
* Loads
* ================================================================
* Each output feeds a block-style diode-connected NMOS through an
* ammeter. rforce is open except during the compliance sweep, when
* it ties ib_buf to vforce.
vm1    ob1     d1      0
xl1    d1      d1      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vforce f1      0       1.0
rforce d1      f1      1e12

vm2    ob2     d2      0
xl2    d2      d2      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vm3    ob3     d3      0
xl3    d3      d3      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vm4    ob4     d4      0
xl4    d4      d4      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vm5    ob5     d5      0
xl5    d5      d5      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21
vm6    ob6     d6      0
xl6    d6      d6      0       0       sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5 as=5 pd=21 ps=21

.control

* ----------------------------------------------------------------
* Operating point with diode loads
* ----------------------------------------------------------------
op
let i_buf  = i(vm1)*1e6
let i_drv  = i(vm2)*1e6
let i_in1  = i(vm3)*1e6
let i_out1 = i(vm4)*1e6
let i_in2  = i(vm5)*1e6
let i_out2 = i(vm6)*1e6
let iq     = -i(vdd)*1e6
let vpin   = v(ob1)
let viref  = v(iref)
let outs   = vector(6)
let outs[0] = i_buf
let outs[1] = i_drv
let outs[2] = i_in1
let outs[3] = i_out1
let outs[4] = i_in2
let outs[5] = i_out2
let dev_loaded = vecmax(abs(outs - 5))/5*100
echo "i_buf_ua = $&i_buf"
echo "i_drv_ua = $&i_drv"
echo "i_in1_ua = $&i_in1"
echo "i_out1_ua = $&i_out1"
echo "i_in2_ua = $&i_in2"
echo "i_out2_ua = $&i_out2"
echo "dev_loaded_pct = $&dev_loaded"
echo "iq_ua = $&iq"
echo "vpin_v = $&vpin"
echo "viref_v = $&viref"

* ----------------------------------------------------------------
* Compliance of ib_buf from 0.5 to 1.8 V
* ----------------------------------------------------------------
alter rforce = 1e-3
dc vforce 0.5 1.8 0.01
let i_sweep = i(vm1)*1e6
let dev = vecmax(abs(i_sweep - 5))/5*100
echo "dev_pct = $&dev"

* ----------------------------------------------------------------
* Start-up from a 10 us supply ramp
* ----------------------------------------------------------------
* settle_us counts from the end of the ramp until the last output
* stays within 1 % of its final current.
alter rforce = 1e12
tran 10n 40u 0 20n
let n = length(time) - 1
let e1 = abs(i(vm1)/i(vm1)[n] - 1)
let e2 = abs(i(vm2)/i(vm2)[n] - 1)
let e3 = abs(i(vm3)/i(vm3)[n] - 1)
let e4 = abs(i(vm4)/i(vm4)[n] - 1)
let e5 = abs(i(vm5)/i(vm5)[n] - 1)
let e6 = abs(i(vm6)/i(vm6)[n] - 1)
meas tran t1 when e1=0.01 cross=last
meas tran t2 when e2=0.01 cross=last
meas tran t3 when e3=0.01 cross=last
meas tran t4 when e4=0.01 cross=last
meas tran t5 when e5=0.01 cross=last
meas tran t6 when e6=0.01 cross=last
let tlast = t1
if t2 > tlast
  let tlast = t2
end
if t3 > tlast
  let tlast = t3
end
if t4 > tlast
  let tlast = t4
end
if t5 > tlast
  let tlast = t5
end
if t6 > tlast
  let tlast = t6
end
let settle = (tlast - 10u)*1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc

.end
