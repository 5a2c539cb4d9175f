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
* Z buffer tail, 2.5 uA
xmt3   tz   ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
* Z output sink, 5 uA, since Z is not loaded in the multiplier
xmt4   z    ib   vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=2  as=2  pd=9  ps=9

* ================================================================
* Y amplifier
* ================================================================
* The amplifier drives the gate line g itself. A follower would hold g
* a threshold below the amplifier's output, and at ss_cold the output
* then reached the supply on the sinking peaks of out-of-band tones.
xm1    g    vcm  ts   vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41
xm2    dy   ys   ts   vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=41 ps=41
* long loads, low gm, to keep their noise off the input
xm3    dy   dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=8 ad=2  as=2  pd=9  ps=9
xm4    g    dy   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4  l=8 ad=2  as=2  pd=9  ps=9

* dominant pole on the gate line, NMOS and PMOS gate capacitors in
* parallel so that one of them stays inverted over the whole swing of g;
* 200 um2 each holds the Y loop at 54 degrees or more at ss_cold with
* R2 at 100 kOhm, whose pole with the Y node's capacitance is lower
* (notes/vcii-xout-y-loop-r2.md). With these, a 0.5 V tone at 2.01 MHz
* leaves -55 mV of DC at out with ss devices, low passives, 3.0 V and
* 85 C, a crossing outside the five corners (notes/vcii-xout-gate-line-lead.md).
xcgn   vssa g    vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=3 as=3 pd=11 ps=11
xcgp   vdda g    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 ad=3 as=3 pd=11 ps=11

* ================================================================
* Y port pair
* ================================================================
* Class AB on the shared gate line, each source bypassed by a 0.5 pF
* gate capacitor. 100 kOhm holds the rest
* current near 5 uA at tt and 3 uA at ss_cold, and the gate line moves
* by only half a volt for the 7 uA peaks of a 0.5 V tone at 250 kHz.
* L = 1.5 um on this pair, the replica and the mirrors: their flicker is
* part of the noise at out. At 2 um the mirrors cost the sampled tone's
* THD 17 dB at ss_cold (-55 dBc) and the multiplier loop 4 degrees at
* ff_hot; at 1 um the noise at out rose by 2 to 4 uV at ff_hot.
xmpy   y    g    spy  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xmny   y    g    sny  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xrpy   vdda spy  vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrny   sny  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100
xcpy   vssa spy  vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11
xcny   vdda sny  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11

* ================================================================
* Replica pair and turning mirrors onto X
* ================================================================
* replica of the Y pair on the same gate line
xmpi   ni   g    spi  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xmni   pi   g    sni  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xrpi   vdda spi  vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrni   sni  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100
xcpi   vssa spi  vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11
xcni   vdda sni  vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=17 ad=3 as=3 pd=11 ps=11

* The PMOS mirror carries the NMOS replica current onto X and the NMOS
* mirror the PMOS replica current, so X sources what enters Y.
xmpd   pi   pi   spd  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xmpo   x    pi   spo  vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xmnd   ni   ni   snd  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xmno   x    ni   sno  vssa sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1.5 ad=10 as=10 pd=41 ps=41
xrpd   vdda spd  vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrpo   vdda spo  vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrnd   snd  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100
xrno   sno  vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100
* 0.13 pF MIM plates keep the diode nodes near 1/gm at the
* multiplier's crossover
xcpd   vdda spd  sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcpo   vdda spo  sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcnd   snd  vssa sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xcno   sno  vssa sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

* ================================================================
* Z buffer
* ================================================================
* same topology as vcii_p at a third of the current
xm6    b    x    tz   vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5  as=5  pd=21 ps=21
xm7    dz   zs   tz   vssa sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5  as=5  pd=21 ps=21
xm8    dz   dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
xm9    b    dz   vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2  l=2 ad=1  as=1  pd=5  ps=5
* four times the load density for 5 uA
xm10   z    b    vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8  l=2 ad=4  as=4  pd=17 ps=17

* Miller 0.4 pF, nulling resistor 25 kOhm (above 1/gm of xm10). With
* 0.2 pF the extracted cell gave only 44 degrees on this loop at tt.
xcc    b    cz   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrz    cz   z    vssa sky130_fd_pr__res_high_po w=0.35 l=24

.ends vcii_m_core

* ================================================================
* Closed cell
* ================================================================
* The core brings the Y sense (ys) and the Z feedback (zs) out on pins
* of their own, so that a testbench can open each loop with a probe.
.subckt vcii_m y x z vcm ib vdda vssa
xcore  y    y    x    z    z    vcm  ib   vdda vssa vcii_m_core
.ends vcii_m
