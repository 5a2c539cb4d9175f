# Stopband dip near 2 MHz

## Seen
The rows at 500 kHz, 1 MHz and 5 MHz all held, but a dense sweep between them did not. On commit e3a92f5, the ch bench's stopband sweep (1000 points a decade from 480 kHz to 10.02 MHz, 41 points in each image band k x 1 MHz +- 20 kHz) gave 34.14 dB at 2.278 MHz at ff_hot, and 34.56 dB in the 2 MHz image band. A 0.5 V tone at 2.01 MHz would then reach the converter as about 9 mV at 10 kHz.

## Admittance of the multiplier in place
In a scratch copy of the channel a 0 V source was placed between each filter node and its multiplier (n and nx together), with RF, the 10 pF midpoint, the buffers, the sampler and the bias tree as in use, at the trim code that the search gives. The admittance Y = I/V into the multiplier is listed in the following table against that of an ideal 80 pF. Both multipliers read the same within 2 %, so n1 alone is given.

| Frequency | Ceq, tt | G, tt | \|Y\| / (w 80 pF), tt | Ceq, ff_hot | G, ff_hot | \|Y\| / (w 80 pF), ff_hot |
|---|---|---|---|---|---|---|
| 100 kHz | 64.7 pF | 12.6 uS | 0.85 | 76.3 pF | 15.8 uS | 1.00 |
| 500 kHz | 9.0 pF | 130 uS | 0.53 | 7.8 pF | 154 uS | 0.62 |
| 1.0 MHz | -6.8 pF | 97 uS | 0.21 | -10.1 pF | 106 uS | 0.25 |
| 1.5 MHz | -4.2 pF | 58 uS | 0.09 | -6.0 pF | 54 uS | 0.10 |
| 2.0 MHz | -2.0 pF | 42 uS | 0.049 | -2.9 pF | 33 uS | 0.049 |
| 2.3 MHz | -1.1 pF | 37 uS | 0.035 | -1.8 pF | 27 uS | 0.032 |
| 3.0 MHz | 0.1 pF | 33 uS | 0.022 | -0.1 pF | 22 uS | 0.015 |
| 5.0 MHz | 1.0 pF | 41 uS | 0.020 | 1.1 pF | 31 uS | 0.019 |
| 10 MHz | 1.1 pF | 77 uS | 0.020 | 1.1 pF | 72 uS | 0.019 |

## Cause
Above the N pole (R3 and CN, near 0.45 MHz) k(s) falls, and Rs with C1 adds a second pole near 1 MHz, so the multiplier turns inductive from about 0.7 to 3 MHz (negative Ceq) while its conductance falls to 22 to 37 uS. With the loop's excess phase, 1 + k(s) is smallest there, which is the peaking of the multiplier loop seen from n. Each section then divides by little more than its midpoint capacitor does, 17 dB at 2.3 MHz at ff_hot against 37 dB for an ideal 80 pF. Lower fN or more CN would lower the conductance further, and a faster loop would need every conveyor pole to move up several times, so the multiplier itself can't hold 80 pF up to 10 MHz.

## Attempts
Each lever was tried in a scratch copy at the codes of e3a92f5 (ff_hot code 10, ss_hot code 1). The figures are listed in the following table: least attenuation from 480 kHz to 10.02 MHz, noise at out, and the corner at the unchanged code.

| Change | Stopband, ff_hot | Stopband, ss_hot | Noise, ff_hot | Corner, ff_hot | Extra MIM |
|---|---|---|---|---|---|
| none | 34.2 dB at 2.28 MHz | 41.9 dB | 73.1 uV | 19.36 kHz | |
| midpoint moved to 48 kOhm from the input | 34.7 dB at 1.86 MHz | | | 18.85 kHz | 0 |
| midpoints removed | 14.3 dB at 2.87 MHz | | | 19.82 kHz | -20 pF |
| 32 kOhm and 10 pF before adc_drv | 44.1 dB | | | 18.49 kHz | 10 pF |
| 32 kOhm and 10 pF before both buffers | 46.9 dB | | | 17.71 kHz | 20 pF |
| 64 kOhm and 6 pF before both buffers | 47.7 dB | 54.0 dB | 72.7 uV | 18.30 kHz | 12 pF |
| 64 kOhm and 10 pF before ota_buf | 47.2 dB | 51.4 dB | 72.8 uV | 18.40 kHz | 10 pF |
| two 32 kOhm and 10 pF sections before ota_buf | 49.7 dB | 54.9 dB | 72.3 uV | 17.51 kHz | 20 pF |

A pole before adc_drv is not kept. The sampler's kick reaches the driver's input through its pair (notes/adc_drv-kick-at-n2.md), and a 64 kOhm and 10 pF node recovers from it with a 640 ns time constant against the 250 ns settling row.

## Fix
A 64 kOhm (four res_high_po segments) and 10 pF (five MIM plates) pole at 250 kHz is placed between n1 and ota_buf. In band its capacitor adds to the load at n1, which moved the corner by 5 % at ff and 8 % at ss and left ss on code 0. R3's fixed part went from 20 to 16 units of R2 / 4 (k = 4.0 to 11.5), which recentres the trim: the search picks code 1 at ss, 5 at tt and 10 at ff. The multiplier's drawn size did not change.

The ch bench at the five corners on commit 99c1bb5 (signoff sim, extracted multiplier) gave the figures in the following table.

| Corner | Code | Corner frequency | Stopband | At | Image bands | Noise at out |
|---|---|---|---|---|---|---|
| tt | 5 | 20.09 kHz | 48.4 dB | 480 kHz | 55.6 dB | 60.3 uV |
| ss_cold | 1 | 21.21 kHz | 49.8 dB | 480 kHz | 59.4 dB | 49.6 uV |
| ss_hot | 1 | 19.96 kHz | 50.3 dB | 480 kHz | 58.5 dB | 62.4 uV |
| ff_cold | 10 | 20.93 kHz | 46.1 dB | 480 kHz | 53.2 dB | 57.5 uV |
| ff_hot | 10 | 19.72 kHz | 46.8 dB | 480 kHz | 52.1 dB | 71.6 uV |

The least attenuation now lies at the band's lower edge at every corner, and the rows stopband and image_bands (at least 40 dB) hold it. The 10 pF costs about 6,100 um2 in the channel's area estimate.

## Later change
The 10 pF took Ceq at code 5 below the ratio row's 7.5 C1 at ff once R3 was recentred, so the pole became 96 kOhm and 6 pF (276 kHz) and R3 went to 18 fixed units (notes/cmult-ratio-at-code-5.md). In run S6 the least attenuation from 480 kHz to 10.02 MHz was 45.6 to 49.9 dB over the five corners (45.6 dB at ff_cold, 0.4 dB below the 46 dB aimed at) and the image bands 50.9 to 58.2 dB, the stopband's least at 480 kHz and the image bands' in the 1 MHz band at every corner.
