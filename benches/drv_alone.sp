drv_alone: adc_drv alone settling of a 1 V kickback on the sampler, both directions
* ----------------------------------------------------------------
* drv_alone.sp  adc_drv alone, ideal source and bias, into the sampler
* ----------------------------------------------------------------

* ================================================================
* Supplies and references
* ================================================================
vdd     vdda    0       {vdd}
vmid1   vdda    mid     0
rmid1   mid     half    100k
rmid2   half    0       100k
vcmsrc  vcmref  0       1.7
rcm     vcmref  vcm     10

* ================================================================
* Clocks
* ================================================================
* samp rises at 400 ns with a 2 ns edge, through 50 ohm
vsamp   sampsrc 0       pwl(0 0 400n 0 402n {vdd})
rsamp   sampsrc samp    50

* preset switches close until 100 ns, then cs holds for 300 ns
vpre    ctl     0       pwl(0 1 100n 1 101n 0)
.model  swpre   sw      vt=0.5 vh=0.1 ron=50 roff=1e13

* ================================================================
* Rising: in at 2.2 V, cs preset to 1.2 V
* ================================================================
vinu    srcu    0       2.2
rinu    srcu    inpu    64k
cinu    inpu    vcm     80p
iibu    vdda    ibu     5u
vddu    vdda    vddau   0
xdrvu   inpu    outu    ibu     vddau   0       adc_drv
xsamu   outu    csu     samp    vdda    0       sampler
vpreu   preu    0       1.2
spreu   csu     preu    ctl     0       swpre

* ================================================================
* Falling: in at 1.2 V, cs preset to 2.2 V
* ================================================================
vind    srcd    0       1.2
rind    srcd    inpd    64k
cind    inpd    vcm     80p
iibd    vdda    ibd     5u
vddd    vdda    vddad   0
xdrvd   inpd    outd    ibd     vddad   0       adc_drv
xsamd   outd    csd     samp    vdda    0       sampler
vpred   pred    0       2.2
spred   csd     pred    ctl     0       swpre

.control
save v(samp) v(half) v(outu) v(csu) v(outd) v(csd) i(vddu) i(vddd)
tran 0.1n 1000n 0 0.2n

* ----------------------------------------------------------------
* quiescent current and hold
* ----------------------------------------------------------------
meas tran iq_up avg i(vddu) from=50n to=95n
meas tran iq_dn avg i(vddd) from=50n to=95n
let iq_ua = 1e6*iq_up
meas tran ipk_up max i(vddu) from=400n to=500n
let ipeak_ma = 1e3*ipk_up
meas tran csu_held find v(csu) at=399n
meas tran csd_held find v(csd) at=399n
let hold_up_mv = 1000*abs(csu_held - 1.2)
let hold_dn_mv = 1000*abs(csd_held - 2.2)
let hold_err_mv = hold_up_mv
if hold_dn_mv > hold_err_mv
  let hold_err_mv = hold_dn_mv
end

* ----------------------------------------------------------------
* settling to 200 uV of the final value
* ----------------------------------------------------------------
meas tran t_close when v(samp)=v(half) rise=1
meas tran outu_end find v(outu) at=1000n
meas tran csu_end  find v(csu)  at=1000n
meas tran outd_end find v(outd) at=1000n
meas tran csd_end  find v(csd)  at=1000n
let err_outu = abs(v(outu) - outu_end)
let err_csu  = abs(v(csu)  - csu_end)
let err_outd = abs(v(outd) - outd_end)
let err_csd  = abs(v(csd)  - csd_end)
meas tran t_outu when err_outu=200u cross=last
meas tran t_csu  when err_csu=200u  cross=last
meas tran t_outd when err_outd=200u cross=last
meas tran t_csd  when err_csd=200u  cross=last
let settle_up_ns = 1e9*(t_csu - t_close)
if t_outu > t_csu
  let settle_up_ns = 1e9*(t_outu - t_close)
end
let settle_down_ns = 1e9*(t_csd - t_close)
if t_outd > t_csd
  let settle_down_ns = 1e9*(t_outd - t_close)
end
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end

* ----------------------------------------------------------------
* figures
* ----------------------------------------------------------------
echo "iq_ua = $&iq_ua"
echo "ipeak_ma = $&ipeak_ma"
echo "hold_err_mv = $&hold_err_mv"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
