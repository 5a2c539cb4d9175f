* ----------------------------------------------------------------
* sampler.sp  converter sampling switch and 5 pF capacitor
* ----------------------------------------------------------------
.subckt sampler in cs samp vdda vssa

* clock buffer
xmi1n  sampb samp  vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 ad=5     as=5     pd=21   ps=21
xmi1p  sampb samp  vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=25   l=0.5 ad=12.5  as=12.5  pd=51   ps=51
xmi2n  clk   sampb vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=0.5 ad=2.5   as=2.5   pd=11   ps=11
xmi2p  clk   sampb vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=12   l=0.5 ad=6     as=6     pd=25   ps=25

* transmission gate
xmsn   cs    clk   in    pw    sky130_fd_pr__nfet_g5v0d10v5 w=30   l=0.5 ad=15    as=15    pd=61   ps=61   $ isolated p-well, 197 ohm worst with xmsp at ss_hot
xmsp   cs    sampb in    nw    sky130_fd_pr__pfet_g5v0d10v5 w=60   l=0.5 ad=30    as=30    pd=121  ps=121  $ own n-well

* well switches
* Each well follows in only while the gate tracks and goes to its rail in
* hold, so a held cs anywhere in 1.2 to 2.2 V never forward-biases a junction.
xmwn1  pw    clk   in    pw    sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9
xmwp1  pw    sampb in    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9
xmwn2  pw    sampb vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9
xmwp3  nw    sampb in    nw    sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9
xmwn3  nw    clk   in    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9
xmwp4  nw    clk   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=2     as=2     pd=9    ps=9

* sampling capacitor, four 1.25 pF units
xcs1   cs    vssa  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs2   cs    vssa  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs3   cs    vssa  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs4   cs    vssa  sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85

* estimated wire loads
cw_clk   clk   vssa  30f
cw_sampb sampb vssa  30f
cw_pw    pw    vssa  10f
cw_nw    nw    vssa  10f

.ends sampler
