# vcii_p Y loop stability

## 1. What was seen

The Y loop of vcii_p closes through the Y amplifier, the gate follower and the degenerated push-pull pair back onto Y. In its first form the amplifier output (node a) carried only its own parasitics. In vcii_loop at tt the loop crossed over at 85 MHz with a phase margin of -89 degrees.

A lead network was then tried to push the crossover up and lower |ZY|. The following table lists the attempts in vcii_loop.

| Compensation at a | Corner | Crossover | pm_yin_deg | zy_kohm |
|---|---|---|---|---|
| none | tt | 85 MHz | -89 | 0.5 |
| 0.13 pF and 50 kOhm | tt | 66 MHz | -21 | 3.3 |
| 0.24 pF and 30 kOhm | tt | 32 MHz | 58 | 5.7 |
| 0.24 pF and 30 kOhm | ss_cold | 76 MHz | -20 | 6.5 |

## 2. Cause

Three poles sit between 80 and 150 MHz: the gate line (about 0.26 pF behind the follower's 1/gm), the Y node behind Rs and the load mirror of the Y amplifier. With the zero near 22 MHz the loop gain stayed between 1.0 and 1.3 from 20 to 70 MHz, so the crossing moved by a factor of two with the corner and landed where the phase was past -180 degrees.

## 3. Fix

Node a carries 0.24 pF in series with 13 kOhm, which puts the zero near 50 MHz, above the crossover (16 to 17 MHz). pm_yin_deg is 53 at tt, 55 at ss_cold and 51 at ff_hot. vcii_loop now judges the first and the last unity crossing of every loop and reports the worse, so that a gain wandering near unity is caught.
