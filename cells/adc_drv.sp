* ----------------------------------------------------------------
* adc_drv.sp  class-AB OTA buffer driving the sampling network
* ----------------------------------------------------------------

* ================================================================
* Amplifier core (inverting input on its own pin for loop probes)
* ================================================================
.subckt adc_drv_core inp inn out ib vdda vssa

* bias from ib
xmnb0  ib    ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=2   ad=4     as=4     pd=17   ps=17   $ 5 uA reference, Vov near 0.15 V
xmntl  tail  ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=128  l=2   ad=64    as=64    pd=257  ps=257  $ 80 uA tail, Vdsat below 0.15 V for a 1.15 V input
xmnbp  vbp   ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=16   l=2   ad=8     as=8     pd=33   ps=33   $ 10 uA into the PMOS reference
xmnsp  vabp  ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=16   l=2   ad=8     as=8     pd=33   ps=33   $ 10 uA PMOS class-AB stack
xmnbc  vbpc  ib    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=2   ad=4     as=4     pd=17   ps=17   $ 5 uA cascode bias
xmpb0  vbp   vbp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   ad=4     as=4     pd=17   ps=17   $ PMOS reference, Vov near 0.5 V to keep the fold sources quiet
xmpbc  vbpc  vbpc  vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   ad=0.5   as=0.5   pd=3    ps=3    $ weak diode leaves about 0.5 V across the fold sources
xmpsn  vabn  vbp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=4   ad=4     as=4     pd=17   ps=17   $ 10 uA NMOS class-AB stack

* class-AB reference stacks
xmpd1  tp    tp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=5.8  l=0.5 ad=2.9   as=2.9   pd=12.6 ps=12.6 $ 1/26 of xmpo
xmpd2  vabp  vabp  tp    tp    sky130_fd_pr__pfet_g5v0d10v5 w=14   l=1   ad=7     as=7     pd=29   ps=29   $ matches xmabp, own n-well as xmabp
xmnd2  vabn  vabn  tn    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=1   ad=2.5   as=2.5   pd=11   ps=11   $ matches xmabn
xmnd1  tn    tn    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5 ad=1.05  as=1.05  pd=5.2  ps=5.2  $ 1/26 of xmno

* input pair
xm1    fb    inp   tail  tail  sky130_fd_pr__nfet_g5v0d10v5 w=400  l=3   ad=120   as=120   pd=450  ps=450  nf=16 $ isolated p-well tied to source, so Vt carries no body effect
xm2    fa    inn   tail  tail  sky130_fd_pr__nfet_g5v0d10v5 w=400  l=3   ad=120   as=120   pd=450  ps=450  nf=16 $ 1200 um2 for NMOS 1/f noise, weak inversion, fT near 45 MHz

* folded cascode
xmp3   fa    vbp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=48   l=4   ad=24    as=24    pd=97   ps=97   $ 60 uA, long with Vov near 0.45 V for low 1/f noise
xmp4   fb    vbp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=48   l=4   ad=24    as=24    pd=97   ps=97
xmp5   nc    vbpc  fa    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=0.5 ad=20    as=20    pd=81   ps=81   $ 20 uA, low impedance at the fold
xmp6   pg    vbpc  fb    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40   l=0.5 ad=20    as=20    pd=81   ps=81
xmfp   nd    vabp  nc    nc    sky130_fd_pr__pfet_g5v0d10v5 w=14   l=1   ad=7     as=7     pd=29   ps=29   $ replica of the class-AB control
xmfn   nc    vabn  nd    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=1   ad=2.5   as=2.5   pd=11   ps=11
xmabp  ng    vabp  pg    pg    sky130_fd_pr__pfet_g5v0d10v5 w=14   l=1   ad=7     as=7     pd=29   ps=29   $ class-AB control, 10 uA each at rest
xmabn  pg    vabn  ng    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=1   ad=2.5   as=2.5   pd=11   ps=11
xmn3   nd    nd    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=2     as=2     pd=9    ps=9    $ summing mirror, Vov near 0.45 V for low 1/f noise, kept short so its pole stays near 150 MHz
xmn4   ng    nd    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=2     as=2     pd=9    ps=9

* output stage
xmpo   out   pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=150  l=0.5 ad=75    as=75    pd=301  ps=301  $ 320 uA at rest, gm 3.1 mS
xmno   out   ng    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=54   l=0.5 ad=27    as=27    pd=109  ps=109  $ 320 uA at rest, gm 3.2 mS

* Miller compensation
* Unity gain is held near 15 MHz, because the pair's own fT and the summing-mirror
* pole together cost about 25 degrees there.
xccp   pg    out   sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6                                                  $ 2 pF
xccn   ng    out   sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6                                                  $ 2 pF

* estimated wire loads
cwo    out   vssa  20f
cwp    pg    vssa  10f
cwn    ng    vssa  10f

.ends adc_drv_core

* ================================================================
* Unity-gain buffer
* ================================================================
.subckt adc_drv inp out ib vdda vssa
xcore  inp   out   out   ib    vdda  vssa  adc_drv_core
.ends adc_drv
