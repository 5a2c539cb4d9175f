* ----------------------------------------------------------------
* vcii_p.sp  VCII+ conveyor for the multiplier input
* ----------------------------------------------------------------

.subckt vcii_p_core y ys x z zs vcm ib vdda vssa

* ================================================================
* Bias
* ================================================================
* 5 uA reference diode, 1.0 V at tt and 1.1 V at ss_cold
xmb    ib   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
* Y amplifier tail, 10 uA
xmt1   ts   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2 ad=4  as=4  pd=17 ps=17
* Z buffer tail, 5 uA
xmt3   tz   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
* Z output sink, 15 uA for 12 uA peaks into R2
xmt4   z    ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=6  as=6  pd=25 ps=25

* ================================================================
* Y amplifier
* ================================================================
* 80 um2 each keeps the pair's flicker near 30 nV/rtHz at 100 kHz.
* Bulks on vssa: the tail still has 0.5 V at ss_cold, and the pair
* needs no deep n-well.
xm1    g    vcm  ts   vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xm2    dy   ys   ts   vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xm3    dy   dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 ad=2  as=2  pd=9  ps=9
xm4    g    dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 ad=2  as=2  pd=9  ps=9
* gate-line capacitor, 120 um2: holds the Y loop's crossover where it
* was before both halves of the pair were bypassed, with room for ff
* at 3.6 V and -40 C
xcg    vssa g    vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=12 ad=3 as=3 pd=11 ps=11

* ================================================================
* Y to X mirror
* ================================================================
* The push-pull pairs share one gate line, and no bias sets their rest
* current. It settles where the degenerated PMOS and NMOS currents are
* equal, near 1 uA on the Y side, so the path is class AB. W/L of 10
* keeps them near weak inversion for gm.
* The X pair is twice the Y pair (W, current, half the resistance), so X
* carries twice the Y current. xin's X noise reaches n multiplied by k:
* with the same Y-side resistors, the X side's resistor noise referred
* to the Y current is half that of a unity mirror, so the mirror's noise
* falls from 2 to 1.5 units of 4kT/R, on less resistor poly.
xmpy   y    g    spy  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xmny   y    g    sny  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41
xmpx   x    g    spx  vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81
xmnx   x    g    snx  vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=20 as=20 pd=81 ps=81

* NMOS side about 0.7 MOhm (Y) and half that (X); the current gain of
* two is set by these ratios in band. The PMOS side is three quarters of
* that: with R2 at 100 kOhm, N swings twice as far as with 50 kOhm, and
* at 3.0 V and 85 C the X PMOS ran out of headroom at the top of the
* swing of 0.5 V tones (-5 to -8 mV of DC at out at 100 to 500 kHz with
* ff devices).
xrpy   vdda spy  vssa sky130_fd_pr__res_high_po w=0.35 l=600
xrny   sny  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=800
xrpx   vdda spx  vssa sky130_fd_pr__res_high_po w=0.35 l=300
xrnx   snx  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=400

* 0.5 pF gate-capacitor bypass, so each device keeps its own gm at MHz
* and carries the large peaks of out-of-band tones. Both halves need it:
* with the NMOS sources unbypassed, a 0.5 V tone at 1 MHz drove the gate
* line to 2.8 V at ss_hot and left 6 mV of DC at out. The X side's is
* 1 pF, for the same time constant on half the resistance.
xcpy   vssa spy  vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11
xcpx   vssa spx  vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=17 ad=3 as=3 pd=11 ps=11
xcny   vdda sny  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11
xcnx   vdda snx  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=17 ad=3 as=3 pd=11 ps=11

* ================================================================
* Z buffer
* ================================================================
* two-stage Miller, NMOS pair with bulks on vssa
xm6    b    x    tz   vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
xm7    dz   zs   tz   vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=20 as=20 pd=81 ps=81
xm8    dz   dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
xm9    b    dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9
* six times the load density, so 15 uA at no systematic offset
xm10   z    b    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 ad=12 as=12 pd=49 ps=49

* Miller 0.40 pF, nulling resistor 30 kOhm (above 1/gm of xm10)
xcc    b    cz   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz    cz   z    vssa sky130_fd_pr__res_high_po w=0.35 l=29

.ends vcii_p_core

* ================================================================
* Closed cell
* ================================================================
* The core brings the Y sense (ys) and the Z feedback (zs) out on pins
* of their own, so that a testbench can open each loop with a probe.
.subckt vcii_p y x z vcm ib vdda vssa
xcore  y    y    x    z    z    vcm  ib   vdda vssa vcii_p_core
.ends vcii_p
