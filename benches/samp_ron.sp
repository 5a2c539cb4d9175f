samp_ron: sampler on-resistance across the span, gate closed
* ----------------------------------------------------------------
* samp_ron.sp  sampler on-resistance from 1.2 to 2.2 V
* ----------------------------------------------------------------

* supplies
vdd     vdda    0       {vdd}
vsamp   sampsrc 0       {vdd}
rsamp   sampsrc samp    50

* 100 uA drawn through the closed gate
vin     in      0       1.7
xsam    in      cs      samp    vdda    0       sampler
iload   cs      0       100u

.control
save v(in) v(cs)
dc vin 1.2 2.2 0.02
let ron = (v(in) - v(cs))/100u
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
.endc
.end
