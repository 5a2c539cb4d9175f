ch_oob  DC shift at out under large tones above the band
* ----------------------------------------------------------------
* ch_oob.sp  0.5 V tones from 100 kHz to 10 MHz through the channel
* ----------------------------------------------------------------
* A clipping stage rectifies a tone that the filter should remove,
* and the sampler folds the shift into the band. Each transient holds
* one tone; the first has none and is the reference.
.include cells/cmult.sp
.include cells/ormcap.sp
.param code=5
.param amp=0 freq=100k

* KLU solves the extracted multiplier's matrix about three times
* faster; this deck runs no .noise, which KLU would break
.option klu

* ---- supplies and references -------------------------------------
vdd   vdda 0 {vdd}
vdds  vdds 0 {vdd}
vvcm  vcmsrc 0 1.7
rvcm  vcmsrc vcm 10
iref  vdda iref 10u

* ---- trim pins at the process's code -----------------------------
vt3   t3 0 {vccd*floor(code/8)}
vt2   t2 0 {vccd*(floor(code/4)-2*floor(code/8))}
vt1   t1 0 {vccd*(floor(code/2)-2*floor(code/4))}
vt0   t0 0 {vccd*(code-2*floor(code/2))}
rt3   t3 trim3 1k
rt2   t2 trim2 1k
rt1   t1 trim1 1k
rt0   t0 trim0 1k

* ---- tone through a 200 Ohm source -------------------------------
vin   src 0 dc 1.7 ac 1 sin(1.7 {amp} {freq})
rsrc  src in 200

* ---- channel and the converter's sampling network ----------------
xdut  in out vcm iref trim3 trim2 trim1 trim0 vdda 0 ormcap
vsamp sampsrc 0 pulse(0 {vdd} 0 2n 2n 496n 1u)
rsamp sampsrc samp 50
xsamp out cs samp vdds 0 sampler

.control
set filetype=binary
set appendwrite
save v(out)

* ---- least attenuation from 480 kHz to 10 MHz --------------------
* The sampler holds through the .ac, as in ch's sweeps. The tone is
* rounded to whole periods of the 100 us record (10 kHz steps).
ac lin 1 100 100
write ch_oob.raw v(out)
ac dec 1000 480k 10meg
write ch_oob.raw v(out)
let gain  = mag(v(out))
let count = length(gain)
let best  = 0
let index = 1
while index < count
  if gain[index] > gain[best]
    let best = index
  end
  let index = index + 1
end
let least = floor(real(frequency[best]) * 100u + 0.5) / 100u
set least = $&least
echo least_hz = $least

* ---- reference, no tone, as long as the longest record -----------
tran 10n 125u 0 10n
write ch_oob.raw v(out)

* ---- tones on a 20 us record -------------------------------------
foreach tone 100k 250k 500k 1meg 5meg
  alterparam amp=0.5
  alterparam freq=$tone
  reset
  tran 10n 45u 0 10n
  write ch_oob.raw v(out)
end

* ---- tones on a 100 us record ------------------------------------
* 2.01 MHz folds to 10 kHz at 1 MS/s and needs the 100 us record to
* hold whole periods of the tone and of the clock.
foreach tone 2.01meg $least
  alterparam amp=0.5
  alterparam freq=$tone
  reset
  tran 10n 125u 0 10n
  write ch_oob.raw v(out)
end
.endc
.end
