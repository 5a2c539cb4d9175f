* ----------------------------------------------------------------
* channel_probed.inc  whole channel with a Tian probe in every loop
* ----------------------------------------------------------------
* Every probe is a series source from the loop's sense wire to the
* node that it drives, with its current injection on the driven side.
* All stand at zero, so the channel is closed and biased as in use;
* a testbench opens one loop at a time by setting acmag.

* ---- supplies and references -------------------------------------
vdd   vdda 0 {vdd}
vdds  vdds 0 {vdd}
vin   src 0 dc 1.7 ac 0
rsrc  src in 200
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
iref  vdda iref 10u

* ---- trim pins at the code ---------------------------------------
vt3   t3 0 {vccd*floor(code/8)}
vt2   t2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vccd*(code-2*floor(code/2))}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- channel and the converter's sampling network ----------------
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0
+     n1 nx1 yin1 ysin1 z1 zsin1 yout1 ysout1 zo1 zsout1
+     n2 nx2 yin2 ysin2 z2 zsin2 yout2 ysout2 zo2 zsout2
+     b1 inn1 inn2 ormcap_core
vsamp sampsrc 0 {gate*vdd}
rsamp sampsrc samp 50
xsamp out cs samp vdds 0 sampler

* ---- probes: multiplier loops at n -------------------------------
* With outer=0 the inductors open both multiplier loops above a few
* hertz and keep them closed at DC. The conveyors' loops are nested in
* the multiplier's, so each is judged with it open: broken in place,
* an inner loop leaves an open amplifier inside the outer loop, whose
* poles then lie in the right half-plane and no margin can be read.
* While the multiplier loops are held open, nx carries a capacitor of
* the order of n's own load, because a floating nx swings so far that
* its coupling inside the drawn cell closes paths that the channel
* never has in use.
vp_m1   n1     mx1   dc 0 ac 0
lo_m1   mx1    nx1   {1e-12 + (1 - outer)*1e9}
ip_m1   0      nx1   dc 0 ac 0
co_m1   nx1    vcm   {1e-18 + (1 - outer)*8p}
vp_m2   n2     mx2   dc 0 ac 0
lo_m2   mx2    nx2   {1e-12 + (1 - outer)*1e9}
ip_m2   0      nx2   dc 0 ac 0
co_m2   nx2    vcm   {1e-18 + (1 - outer)*8p}

* ---- probes: conveyor Y and Z loops ------------------------------
vp_yi1  ysin1  yin1  dc 0 ac 0
ip_yi1  0      yin1  dc 0 ac 0
vp_zi1  zsin1  z1    dc 0 ac 0
ip_zi1  0      z1    dc 0 ac 0
vp_yo1  ysout1 yout1 dc 0 ac 0
ip_yo1  0      yout1 dc 0 ac 0
vp_zo1  zsout1 zo1   dc 0 ac 0
ip_zo1  0      zo1   dc 0 ac 0
vp_yi2  ysin2  yin2  dc 0 ac 0
ip_yi2  0      yin2  dc 0 ac 0
vp_zi2  zsin2  z2    dc 0 ac 0
ip_zi2  0      z2    dc 0 ac 0
vp_yo2  ysout2 yout2 dc 0 ac 0
ip_yo2  0      yout2 dc 0 ac 0
vp_zo2  zsout2 zo2   dc 0 ac 0
ip_zo2  0      zo2   dc 0 ac 0

* ---- probes: buffer and driver -----------------------------------
vp_ota  inn1   b1    dc 0 ac 0
ip_ota  0      b1    dc 0 ac 0
vp_drv  inn2   out   dc 0 ac 0
ip_drv  0      out   dc 0 ac 0
