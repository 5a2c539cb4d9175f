* ----------------------------------------------------------------
* vcii_m.sp  VCII- conveyor for the multiplier output
* ----------------------------------------------------------------

.subckt vcii_m_core y ys x z zs vcm ib vdda vssa

* ================================================================
* Bias
* ================================================================
* 5 uA reference diode, 1.0 V at tt and 1.1 V at ss_cold
xmb    ib   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
* Y amplifier tail, 5 uA
xmt1   ts   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
* gate buffer sink, 10 uA
xmt2   g    ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2 ad=4  as=4  pd=17 ps=17
* Z buffer tail, 2.5 uA
xmt3   tz   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
* Z output sink, 5 uA, since Z is not loaded in the multiplier
xmt4   z    ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9

* ================================================================
* Y amplifier
* ================================================================
* Y sees R2 (50 kOhm), so the loop has a gain near 6 beyond the amplifier.
* The pair is kept at low gm (W/L 2.5, 2.5 uA), and at 40 um2 each its
* gate capacitance still leaves the Y pole of R2 above 30 MHz.
xm1    a    vcm  ts   ts   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5  as=5  pd=21 ps=21
xm2    dy   ys   ts   ts   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=5  as=5  pd=21 ps=21
* long loads, low gm, to keep their noise off the input
xm3    dy   dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=8 ad=2  as=2  pd=9  ps=9
xm4    a    dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=8 ad=2  as=2  pd=9  ps=9

* dominant pole at a, 1 pF
xca    a    vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ================================================================
* Gate buffer
* ================================================================
* bulk tied to g (isolated p-well) to keep a one threshold above g
xm5    vdda a    g    g    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41

* ================================================================
* Y port pair
* ================================================================
* Class AB as in vcii_p, at 3.6 uA rest (2.1 uA at ss_cold, 5.4 uA at
* ff_hot). 150 kOhm keeps 0.55 V of degeneration at rest and leaves room
* for the larger in-band currents of the output side.
xmpy   y    g    spy  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xmny   y    g    sny  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xrpy   vdda spy  vssa sky130_fd_pr__res_high_po w=0.35 l=150
xrny   sny  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=150
xcpy   vdda spy  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcny   sny  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ================================================================
* Replica pair and turning mirrors onto X
* ================================================================
* replica of the Y pair on the same gate line
xmpi   ni   g    spi  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xmni   pi   g    sni  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xrpi   vdda spi  vssa sky130_fd_pr__res_high_po w=0.35 l=150
xrni   sni  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=150
xcpi   vdda spi  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcni   sni  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The PMOS mirror carries the NMOS replica current onto X and the NMOS
* mirror the PMOS replica current, so X sources what enters Y.
* Degenerated and bypassed like the Y pair, same sizes for matching.
xmpd   pi   pi   spd  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xmpo   x    pi   spo  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xmnd   ni   ni   snd  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xmno   x    ni   sno  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=10 as=10 pd=41 ps=41
xrpd   vdda spd  vssa sky130_fd_pr__res_high_po w=0.35 l=150
xrpo   vdda spo  vssa sky130_fd_pr__res_high_po w=0.35 l=150
xrnd   snd  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=150
xrno   sno  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=150
xcpd   vdda spd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcpo   vdda spo  sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcnd   snd  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcno   sno  vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ================================================================
* Z buffer
* ================================================================
* same topology as vcii_p at a third of the current
xm6    b    x    tz   tz   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5  as=5  pd=21 ps=21
xm7    dz   zs   tz   tz   sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5  as=5  pd=21 ps=21
xm8    dz   dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
xm9    b    dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
* four times the load density for 5 uA
xm10   z    b    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8  l=2 ad=4  as=4  pd=17 ps=17

* Miller 0.2 pF, nulling resistor 25 kOhm (above 1/gm of xm10)
xcc    b    cz   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrz    cz   z    vssa sky130_fd_pr__res_high_po w=1 l=75

.ends vcii_m_core

* ================================================================
* Closed cell
* ================================================================
* The core brings the Y sense (ys) and the Z feedback (zs) out on pins
* of their own, so that a testbench can open each loop with a probe.
.subckt vcii_m y x z vcm ib vdda vssa
xcore  y    y    x    z    z    vcm  ib   vdda vssa vcii_m_core
.ends vcii_m
