drv_noise: adc_drv output noise from 10 Hz to 100 kHz
* ----------------------------------------------------------------
* drv_noise.sp  adc_drv output noise in band
* ----------------------------------------------------------------

* supplies and references
vdd     vdda    0       {vdd}
iib     vdda    ib      5u

* noiseless input at mid-span
vin     inp     0       dc 1.7 ac 1

* The sampler is held open, because the kit's fully-on switch gives
* negative thermal noise and would hide part of the driver's own.
vsamp   sampsrc 0       0
rsamp   sampsrc samp    50
xdrv    inp     out     ib      vdda    0       adc_drv
xload   out     cs      samp    vdda    0       sampler

.control
noise v(out) vin dec 20 10 100k
setplot noise2
let vn_uv = 1e6*onoise_total
echo "vn_uv = $&vn_uv"
.endc
.end
