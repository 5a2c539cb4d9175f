* ----------------------------------------------------------------
* bias_tree.sp  cascoded, degenerated 5 uA bias distribution
* ----------------------------------------------------------------

.subckt bias_tree iref ib_buf ib_drv ib_in1 ib_out1 ib_in2 ib_out2 vdda vssa

* ================================================================
* NMOS reference, 10 uA sunk at iref
* ================================================================
* iref is also the NMOS cascode gate line. The 0.4 V across xrbn sets
* the main device's Vds, so the cascode bias needs no branch of its
* own that could rest at zero current.
xrbn    iref    gn      vssa    sky130_fd_pr__res_high_po_0p69 l=83.7
xmnc0   gn      iref    sn0     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21
xmn0    sn0     gn      rn0     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 ad=10 as=10 pd=21 ps=21

* degeneration, two 50 kOhm units, 0.25 V
xrn0a   rn0     vssa    vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xrn0b   rn0     vssa    vssa    sky130_fd_pr__res_high_po_0p69 l=104.9

* ================================================================
* NMOS sink, 5 uA through the PMOS reference
* ================================================================
xmnc1   casp    iref    sn1     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=5  as=5  pd=11 ps=11
xmn1    sn1     gn      rn1     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=5  as=5  pd=11 ps=11
xrn1    rn1     vssa    vssa    sky130_fd_pr__res_high_po_0p69 l=104.9

* ================================================================
* PMOS reference, 5 uA
* ================================================================
* casp sits 0.29 V below gp (xrbp), which leaves the main devices
* about 0.45 V of Vsd and the outputs room up to 1.8 V at 3.0 V.
xrp0    vdda    rp0     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp0    dp0     gp      rp0     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc0   gp      casp    dp0     dp0     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21
xrbp    gp      casp    vssa    sky130_fd_pr__res_high_po_0p69 l=120

* ================================================================
* Outputs, 5 uA each
* ================================================================
* Every PMOS cascode sits in its own n-well tied to its source.
* Impact ionisation in the cascode then returns to the main device
* instead of being drawn from vdda. With the well at vdda it added
* 2.7 % at a 0.5 V pin at ss, -40 C.
xrp1    vdda    rp1     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp1    dp1     gp      rp1     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc1   ib_buf  casp    dp1     dp1     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

xrp2    vdda    rp2     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp2    dp2     gp      rp2     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc2   ib_drv  casp    dp2     dp2     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

xrp3    vdda    rp3     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp3    dp3     gp      rp3     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc3   ib_in1  casp    dp3     dp3     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

xrp4    vdda    rp4     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp4    dp4     gp      rp4     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc4   ib_out1 casp    dp4     dp4     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

xrp5    vdda    rp5     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp5    dp5     gp      rp5     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc5   ib_in2  casp    dp5     dp5     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

xrp6    vdda    rp6     vssa    sky130_fd_pr__res_high_po_0p69 l=104.9
xmp6    dp6     gp      rp6     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=30 l=6 ad=15 as=15 pd=31 ps=31
xmpc6   ib_out2 casp    dp6     dp6     sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=21 ps=21

* ================================================================
* Estimated wire loads
* ================================================================
* The outputs run across the channel to their blocks.
cw_iref  iref    vssa 20f
cw_gn    gn      vssa 30f
cw_gp    gp      vssa 50f
cw_casp  casp    vssa 50f
cw_buf   ib_buf  vssa 100f
cw_drv   ib_drv  vssa 100f
cw_in1   ib_in1  vssa 100f
cw_out1  ib_out1 vssa 100f
cw_in2   ib_in2  vssa 100f
cw_out2  ib_out2 vssa 100f

.ends bias_tree
