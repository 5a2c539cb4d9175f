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
xmpd1  tp    tp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=5.8  l=0.5 ad=2.9   as=2.9   pd=12.6 ps=12.6 $ 1/52 of xmpo
xmpd2  vabp  vabp  tp    tp    sky130_fd_pr__pfet_g5v0d10v5 w=14   l=1   ad=7     as=7     pd=29   ps=29   $ matches xmabp, own n-well as xmabp
xmnd2  vabn  vabn  tn    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=1   ad=2.5   as=2.5   pd=11   ps=11   $ matches xmabn
xmnd1  tn    tn    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=0.5 ad=1.05  as=1.05  pd=5.2  ps=5.2  $ 1/52 of xmno

* input pair
xm1    fb    inp   tail  bw    sky130_fd_pr__nfet_g5v0d10v5 w=350  l=1.5 ad=105   as=105   pd=394  ps=394  nf=14 $ 525 um2, the least gate area that holds the 8 uV noise budget
xm2    fa    inn   tail  bw    sky130_fd_pr__nfet_g5v0d10v5 w=350  l=1.5 ad=105   as=105   pd=394  ps=394  nf=14 $ weak inversion, fT near 100 MHz

* pair well
* The pair's isolated p-well is held at the tail's DC through 50 kOhm and
* kept still above 1 MHz by 5 pF to vssa. With the well on the tail, the sampler's
* kick at inn reached inp through the gate-to-well capacitance and rang
* the multiplier at n2 for up to 300 ns.
xrb1   tail  rb1   vssa  sky130_fd_pr__res_high_po_0p69 l=20.12
xrb2   rb1   rb2   vssa  sky130_fd_pr__res_high_po_0p69 l=20.12
xrb3   rb2   rb3   vssa  sky130_fd_pr__res_high_po_0p69 l=20.12
xrb4   rb3   rb4   vssa  sky130_fd_pr__res_high_po_0p69 l=20.12
xrb5   rb4   bw    vssa  sky130_fd_pr__res_high_po_0p69 l=20.12
xcb    bw    vssa  sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                      $ 5 pF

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
xmpo   out   pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=300  l=0.5 ad=150   as=150   pd=601  ps=601  $ 640 uA at rest, gm near 6 mS for a short recovery from the kick
xmno   out   ng    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=108  l=0.5 ad=54    as=54    pd=217  ps=217  $ 640 uA at rest

* Miller compensation
* Unity gain lies between 11 and 21 MHz in the channel, below the pair's fT
* and the summing-mirror pole near 150 MHz.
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
