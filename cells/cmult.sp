* ----------------------------------------------------------------
* cmult.sp  grounded VCII capacitance multiplier, 80 pF
* ----------------------------------------------------------------
* Each loop's sense wire is a pin of its own: the multiplier loop at n
* (nx, the output conveyor's X) and the Y and Z loops of both conveyors
* (ys_in, zs_in, ys_out, zs_out beside yin, z, yout, zo). The channel
* joins every pair, so that a testbench can break any loop in the drawn
* and extracted cell.

.subckt cmult n nx yin ys_in z zs_in yout ys_out zo zs_out vcm trim3 trim2 trim1 trim0 ib_in ib_out vdda vssa

* ---- C1, 8 pF in four 2 pF plates --------------------------------
* top plate on n, so the bottom plate's substrate capacitance sits on
* the Rs side and stays out of the loop's pole at n
xc1a n c sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1b n c sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1c n c sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1d n c sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ---- Rs, 20 kOhm: C1 to the input conveyor's Y ------------------
xrs1 c  rs1 vssa sky130_fd_pr__res_high_po_0p35 l=9.09
xrs2 rs1 yin vssa sky130_fd_pr__res_high_po_0p35 l=9.09

* ---- conveyors ---------------------------------------------------
xin  yin  ys_in  nn z  zs_in  vcm ib_in  vdda vssa vcii_p_core
xout yout ys_out nx zo zs_out vcm ib_out vdda vssa vcii_m_core

* ---- R2, eight 12.5 kOhm units (100 kOhm) ------------------------
* xin's X carries twice its Y current (cells/vcii_p.sp), and R2 at
* 100 kOhm keeps k = 2 R3/R2 over the range of the trim code. R2 at
* 100 kOhm quarters the noise power that the Z buffer and xout's Y
* amplifier put at n through it; the current into R2 is k times C1's,
* as before, so N and Z swing twice as far as with 50 kOhm.
xr2_1 z r2_1 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_2 r2_1 r2_2 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_3 r2_2 r2_3 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_4 r2_3 r2_4 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_5 r2_4 r2_5 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_6 r2_5 r2_6 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_7 r2_6 r2_7 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr2_8 r2_7 yout vssa sky130_fd_pr__res_high_po_0p35 l=11.6

* ---- R3, 18 fixed units from N -----------------------------------
* R3 = 18 + 2 code units, so k = 2 R3/R2 = 4.5 to 12.0 in steps of 0.5.
* The fixed part keeps Ceq at code 5 above 7.5 C1 at ff, and is centred
* on the channel with the 6 pF pole before ota_buf, which adds to the
* load at n1 in band: the trim search picks code 1 at ss, 4 at tt and
* 10 at ff on the drawn cell (run S9).
xr3_01 nn    r3_01 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_02 r3_01 r3_02 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_03 r3_02 r3_03 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_04 r3_03 r3_04 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_05 r3_04 r3_05 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_06 r3_05 r3_06 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_07 r3_06 r3_07 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_08 r3_07 r3_08 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_09 r3_08 r3_09 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_10 r3_09 r3_10 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_11 r3_10 r3_11 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_12 r3_11 r3_12 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_13 r3_12 r3_13 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_14 r3_13 r3_14 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_15 r3_14 r3_15 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_16 r3_15 r3_16 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_17 r3_16 r3_17 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xr3_18 r3_17 s3    vssa sky130_fd_pr__res_high_po_0p35 l=11.6

* ---- R3 trim segments: 16, 8, 4 and 2 units ----------------------
xt3_01 s3    t3_01 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_02 t3_01 t3_02 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_03 t3_02 t3_03 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_04 t3_03 t3_04 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_05 t3_04 t3_05 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_06 t3_05 t3_06 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_07 t3_06 t3_07 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_08 t3_07 t3_08 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_09 t3_08 t3_09 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_10 t3_09 t3_10 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_11 t3_10 t3_11 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_12 t3_11 t3_12 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_13 t3_12 t3_13 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_14 t3_13 t3_14 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_15 t3_14 t3_15 vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt3_16 t3_15 s2    vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_1  s2    t2_1  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_2  t2_1  t2_2  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_3  t2_2  t2_3  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_4  t2_3  t2_4  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_5  t2_4  t2_5  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_6  t2_5  t2_6  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_7  t2_6  t2_7  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt2_8  t2_7  s1    vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt1_1  s1    t1_1  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt1_2  t1_1  t1_2  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt1_3  t1_2  t1_3  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt1_4  t1_3  s0    vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt0_1  s0    t0_1  vssa sky130_fd_pr__res_high_po_0p35 l=11.6
xt0_2  t0_1  vcm   vssa sky130_fd_pr__res_high_po_0p35 l=11.6

* ---- trim switches ------------------------------------------------
* Each PMOS sits in its own n-well tied to its vcm-side terminal, so
* its threshold stays near the unbiased value at ss and -40 C. W sets
* about 1.5 kOhm there, keeping all four closed switches below 2 % of R3.
xsw3 s3 trim3 s2  s2  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsw2 s2 trim2 s1  s1  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsw1 s1 trim1 s0  s0  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xsw0 s0 trim0 vcm vcm sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ---- damping at n -------------------------------------------------
* The unity-gain buffer after n has a large input pair, whose input
* conductance turns negative above its own bandwidth and lifts the loop
* gain near 8 MHz. This series R-C loads n there, and in band adds only
* its capacitance to Ceq. 1.9 pF, so that the cell's MIM stays within
* the 12 pF of the architecture's budget with CN below.
xrd1 n  rd1 vssa sky130_fd_pr__res_high_po_0p35 l=9.09
xcd1 rd1 vcm sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* ---- CN: dominant pole at N --------------------------------------
* 0.61 pF: the multiplier loop keeps 49.7 degrees at code 15 with ss
* devices, low passives, 3.0 V and 85 C (43.9 with 0.54 pF), while fN
* stays near 0.4 MHz at the top code and the 500 kHz attenuation at
* ff_hot loses 0.8 dB. The 70 kOhm in series sets a lead zero in place
* of a capacitor across R2.
xcn nn cnz sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
xrcn cnz vcm vssa sky130_fd_pr__res_high_po w=0.35 l=70

.ends cmult
