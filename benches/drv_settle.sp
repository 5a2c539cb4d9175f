drv_settle  sampler kickback through the whole channel, both directions
* ----------------------------------------------------------------
* drv_settle.sp  channel output settling into the sampler
* ----------------------------------------------------------------
* Two channels run side by side, one for each direction. Each cs is
* preset 1 V away from its input, holds for 300 ns and is then
* sampled. The sampler's clock inverters have their own supply, so
* i(vdd) is the channels' own current.
.include cells/cmult.sp
.include cells/ormcap.sp
.param code=5

* cs floats in hold, and the settling band is 1e-4 of the signal
.option reltol=1e-5
.option klu

* ---- supplies and references -------------------------------------
vdd   vdda 0 {vdd}
vdds  vdds 0 {vdd}
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
irefu vdda irefu 10u
irefd vdda irefd 10u

* ---- trim pins at the process's code -----------------------------
vt3   t3 0 {vccd*floor(code/8)}
vt2   t2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vccd*(code-2*floor(code/2))}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- sampling clock ----------------------------------------------
* samp rises at 400 ns with a 2 ns edge and stays high to the end
vsamp sampsrc 0 pwl(0 0 400n 0 402n {vdd})
rsamp sampsrc samp 50

* ---- cs preset ---------------------------------------------------
* The converter's preset is a bench switch that opens at 100 ns.
vpre  ctl 0 pwl(0 1 100n 1 101n 0)
.model swpre sw vt=0.5 vh=0.1 ron=50 roff=1e13

* ---- rising: in at 2.2 V, cs from 1.2 V --------------------------
vinu  srcu 0 2.2
rsrcu srcu inu 200
xdutu inu outu vcm irefu trim3 trim2 trim1 trim0 vdda 0 ormcap
xsamu outu csu samp vdds 0 sampler
vpreu preu 0 1.2
spreu csu preu ctl 0 swpre

* ---- falling: in at 1.2 V, cs from 2.2 V -------------------------
vind  srcd 0 1.2
rsrcd srcd ind 200
xdutd ind outd vcm irefd trim3 trim2 trim1 trim0 vdda 0 ormcap
xsamd outd csd samp vdds 0 sampler
vpred pred 0 2.2
spred csd pred ctl 0 swpre

.control
set filetype=binary
save v(samp) v(outu) v(csu) v(outd) v(csd) v(xdutu.n2) v(xdutd.n2) i(vdd)
tran 0.1n 2000n 0 0.2n
write drv_settle.raw v(samp) v(outu) v(csu) v(outd) v(csd) v(xdutu.n2) v(xdutd.n2) i(vdd)
.endc
.end
