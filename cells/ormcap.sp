* ----------------------------------------------------------------
* ormcap.sp  anti-aliasing filter and SAR driver channel
* ----------------------------------------------------------------

* ormcap_core brings every loop's sense wire out on a pin of its own,
* so that the loop testbenches break each loop inside the whole
* channel: both multipliers with their conveyors' Y and Z loops, the
* buffer and the driver. ormcap ties every pair.

.subckt ormcap in out vcm iref trim3 trim2 trim1 trim0 vdda vssa
xcore in out vcm iref trim3 trim2 trim1 trim0 vdda vssa
+ n1 n1 yin1 yin1 z1 z1 yout1 yout1 zo1 zo1
+ n2 n2 yin2 yin2 z2 z2 yout2 yout2 zo2 zo2
+ b1 b1 out ormcap_core
.ends ormcap

.subckt ormcap_core in out vcm iref trim3 trim2 trim1 trim0 vdda vssa
+ n1 nx1 yin1 ysin1 z1 zsin1 yout1 ysout1 zo1 zsout1
+ n2 nx2 yin2 ysin2 z2 zsin2 yout2 ysout2 zo2 zsout2
+ b1 inn1 inn2

* ---- first section: RF into 80 pF --------------------------------
xrf1_1 in    rf1_1 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_2 rf1_1 rf1_2 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_3 rf1_2 rf1_3 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf1_4 rf1_3 n1    vssa sky130_fd_pr__res_high_po_0p69 l=32.86
* 10 pF at the middle of RF holds n1 down where the multiplier's k(s)
* has fallen, which it alone cannot do at 5 MHz
xcf1a rf1_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1b rf1_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1c rf1_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1d rf1_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf1e rf1_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcm1 n1 nx1 yin1 ysin1 z1 zsin1 yout1 ysout1 zo1 zsout1 vcm trim3 trim2 trim1 trim0 ib_in1 ib_out1 vdda vssa cmult

* ---- pole between n1 and the buffer ------------------------------
* Above about 1 MHz the multiplier is no longer a capacitor, and its
* loop peaks near 2 MHz where a 1 MS/s converter folds tones into the
* band. 96 kOhm into 6 pF (276 kHz) holds the stopband there. Its
* capacitor adds to the load at n1 in band, so it is kept small and the
* resistor takes the rest of the time constant. It sits before ota_buf,
* not before adc_drv, where the sampler's kick would charge it and
* recover too slowly for the settling row.
xrp1_1 n1    rp1_1 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrp1_2 rp1_1 rp1_2 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrp1_3 rp1_2 rp1_3 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrp1_4 rp1_3 rp1_4 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrp1_5 rp1_4 rp1_5 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrp1_6 rp1_5 p1    vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xcp1a p1 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcp1b p1 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcp1c p1 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ---- buffer between the sections ---------------------------------
xbuf p1 inn1 b1 ib_buf vdda vssa ota_buf_core

* ---- second section ----------------------------------------------
xrf2_1 b1    rf2_1 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_2 rf2_1 rf2_2 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_3 rf2_2 rf2_3 vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xrf2_4 rf2_3 n2    vssa sky130_fd_pr__res_high_po_0p69 l=32.86
xcf2a rf2_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2b rf2_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2c rf2_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2d rf2_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcf2e rf2_2 vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcm2 n2 nx2 yin2 ysin2 z2 zsin2 yout2 ysout2 zo2 zsout2 vcm trim3 trim2 trim1 trim0 ib_in2 ib_out2 vdda vssa cmult

* ---- driver ------------------------------------------------------
xdrv n2 inn2 out ib_drv vdda vssa adc_drv_core

* ---- bias --------------------------------------------------------
xbias iref ib_buf ib_drv ib_in1 ib_out1 ib_in2 ib_out2 vdda vssa bias_tree

* ---- estimated wire loads ----------------------------------------
cw_n1  n1  vssa 100f
cw_p1  p1  vssa 100f
cw_b1  b1  vssa 100f
cw_n2  n2  vssa 100f
cw_out out vssa 200f
cw_vcm vcm vssa 300f

.ends ormcap_core
