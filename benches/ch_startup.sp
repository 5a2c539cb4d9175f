ch_startup  channel start-up from a 10 us supply ramp
* ----------------------------------------------------------------
* ch_startup.sp  supply ramp from zero, sampler tracking
* ----------------------------------------------------------------
* Every node starts at zero (uic). The reference current and vcm
* ramp with the supply, as they would from the converter's side.
.include cells/cmult.sp
.include cells/ormcap.sp
.param code=5

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

* ---- supplies and references ramp together -----------------------
vdd   vdda 0 pwl(0 0 10u {vdd})
vdds  vdds 0 pwl(0 0 10u {vdd})
vvcm  vcmsrc 0 pwl(0 0 10u 1.7)
rvcm  vcmsrc vcm 10
iref  vdda iref pwl(0 0 10u 10u)

* ---- trim register in Icarus, from the core supply --------------
* The core domain is up before the analog supply ramps, so the register
* holds its reset code 5 from the start. The bus clock runs for three
* cycles only at twrite, so the digital events stay few. The firmware
* writes the complement of the process's code on the second edge and
* the code itself on the third, so that the pins move on every write,
* even when the process's code is the reset code.
.param twrite=15u tclk=20n tedge=1n
vrst  rst_n 0 pwl(0 0 1u 0 {1u+tedge} {vccd})
vclk  clk   0 pwl(0 0 {twrite} 0 {twrite+tedge} {vccd} {twrite+tclk/2} {vccd} {twrite+tclk/2+tedge} 0
+                 {twrite+tclk} 0 {twrite+tclk+tedge} {vccd} {twrite+1.5*tclk} {vccd} {twrite+1.5*tclk+tedge} 0
+                 {twrite+2*tclk} 0 {twrite+2*tclk+tedge} {vccd} {twrite+2.5*tclk} {vccd} {twrite+2.5*tclk+tedge} 0)
vwr   write 0 pwl(0 0 {twrite+tclk/2} 0 {twrite+tclk/2+tedge} {vccd} {twrite+2.5*tclk} {vccd} {twrite+2.5*tclk+tedge} 0)
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
.param tswap={twrite+1.5*tclk}
vc3   code3 0 pwl(0 {vccd*(1-bit3)} {tswap} {vccd*(1-bit3)} {tswap+tedge} {vccd*bit3})
vc2   code2 0 pwl(0 {vccd*(1-bit2)} {tswap} {vccd*(1-bit2)} {tswap+tedge} {vccd*bit2})
vc1   code1 0 pwl(0 {vccd*(1-bit1)} {tswap} {vccd*(1-bit1)} {tswap+tedge} {vccd*bit1})
vc0   code0 0 pwl(0 {vccd*(1-bit0)} {tswap} {vccd*(1-bit0)} {tswap+tedge} {vccd*bit0})

abus  [clk rst_n write code3 code2 code1 code0] [dclk drst_n dwrite dcode3 dcode2 dcode1 dcode0] core_in
.model core_in  adc_bridge in_low={0.3*vccd} in_high={0.7*vccd} rise_delay=1n fall_delay=1n
areg  [dclk drst_n dwrite dcode3 dcode2 dcode1 dcode0] [dtrim3 dtrim2 dtrim1 dtrim0] trim_reg
.model trim_reg d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]
aout  [dtrim3 dtrim2 dtrim1 dtrim0] [t3 t2 t1 t0] core_out
.model core_out dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n

rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- input held at mid-span ---------------------------------------
vin   src 0 dc 1.7
rsrc  src in 200

* ---- channel, sampler held in track ------------------------------
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0 ormcap
rsamp vdds samp 50
xsamp out cs samp vdds 0 sampler

.control
set filetype=binary
save v(out) v(t3) v(t2) v(t1) v(t0)
tran 20n 400u 0 100n uic
write ch_startup.raw v(out) v(t3) v(t2) v(t1) v(t0)
.endc
.end
