drv_loop: adc_drv loop gain with the sampler load, gate closed and open
* ----------------------------------------------------------------
* drv_loop.sp  adc_drv loop gain by Tian's probe
* ----------------------------------------------------------------

* The loop is probed at the core's inverting input, which adc_drv ties to out.
.include cells/adc_drv.sp

* supplies and references
vdd     vdda   0      {vdd}
iib     vdda   ib     5u
vcmsrc  vcmref 0      1.7
rcm     vcmref vcm    10

* source at n2: 64 kohm with the multiplier's 80 pF to vcm
vin     src    0      1.7
rin     src    inp    64k
cin     inp    vcm    80p

* sampling clock, static here
vsamp   sampsrc 0     {vdd}
rsamp   sampsrc samp  50

* amplifier with the loop broken at its inverting input
xdut    inp    inn    out    ib     vdda   0      adc_drv_core
vprobe  inn    out    dc 0   ac 1
iprobe  0      out    dc 0   ac 0
xload   out    cs     samp   vdda   0      sampler

.control
save v(out) v(inn) i(vprobe)

* ----------------------------------------------------------------
* gate closed
* ----------------------------------------------------------------
ac dec 40 10 1g
let tv = -v(out)/v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let cl = db(t/(1 + t))
meas ac ugf_closed when tdb=0 fall=1
meas ac ph_closed find tph at=ugf_closed
meas ac bw_closed when cl=-3 fall=1
meas ac a0_closed find tdb at=10
let pm_closed = 180 + ph_closed
let ugf_closed_mhz = ugf_closed/1e6
let bw_closed_mhz = bw_closed/1e6
echo "pm_closed_deg = $&pm_closed"
echo "ugf_closed_mhz = $&ugf_closed_mhz"
echo "bw_closed_mhz = $&bw_closed_mhz"
echo "a0_db = $&a0_closed"

* ----------------------------------------------------------------
* gate open
* ----------------------------------------------------------------
alter @vsamp[dc] = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let tv = -v(out)/v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let cl = db(t/(1 + t))
meas ac ugf_open when tdb=0 fall=1
meas ac ph_open find tph at=ugf_open
meas ac bw_open when cl=-3 fall=1
let pm_open = 180 + ph_open
let ugf_open_mhz = ugf_open/1e6
let bw_open_mhz = bw_open/1e6
echo "pm_open_deg = $&pm_open"
echo "ugf_open_mhz = $&ugf_open_mhz"
echo "bw_open_mhz = $&bw_open_mhz"

* worse of the two
let pm = ac4.pm_open
if ac2.pm_closed < pm
  let pm = ac2.pm_closed
end
echo "pm_deg = $&pm"
.endc
.end
