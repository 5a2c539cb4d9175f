# DC shift under full-scale tones above the band

## Seen
cmult_peak drives one multiplier through RF with 0.5 V at 1 MHz and at 5 MHz and compares the mean of n with a run without the tone. At tt the shift was 1.8 mV at 1 MHz, below the 5 mV that the 40 dB attenuation rows allow such a tone to leave in band. At ss it was 14.6 mV (ss_cold) and 40.4 mV (ss_hot). With an ideal VCII- in place of xout, xin alone left 0.06 mV at tt and 0.76 mV at ss_hot, and with an ideal VCII+ in place of xin, xout alone left 1.2 mV at tt and 6.4 mV at ss_hot.

## Cause
At 1 MHz C1 no longer dominates the input branch, so xin takes about 4 uA peaks (0.12 V at n across Rs and C1), more than the 1.7 uA of the plan. At ss the class-AB pair rests at 0.24 uA, and the Y amplifier's output reached 2.93 V of the 3.0 V supply on the peaks while the Y port moved by 120 mV. The output conveyor's Y port moved by 190 mV. Both loops leave regulation on one half-cycle, and the unequal clipping rectifies.

## Attempts
The following table lists the attempts, each run in cmult_peak at ss_hot.

| Change | shift at 1 MHz | Other effect |
|---|---|---|
| none | 40.4 mV | |
| Z buffer output sink doubled to 30 uA | 39.0 mV | |
| Rs raised to 40 kOhm | 28.1 mV | ch at tt lost 4 dB at 500 kHz (37.7 dB) |
| bypass capacitors of xin's pair doubled to 2 pF | 32.2 mV | 4 pF more MIM in each conveyor |

None was kept. The row peak_shift stays in signoff/pending. A remedy needs more headroom in the Y amplifiers on the peaks, or a rest current in the class-AB pairs that does not fall at ss.
