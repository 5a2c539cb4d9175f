# vcii_m Y amplifier: noise against the Y pole

## 1. What was seen

With a Y amplifier pair of W/L 4/2 the X current noise of vcii_m in vcii_noise was 10.2 pA/rtHz at 1 kHz and its Y voltage noise 78 nV/rtHz at 100 kHz (tt), both set by the pair's flicker noise. The pair was enlarged to W/L 20/4 (80 um2 each). Noise fell to 3.7 pA/rtHz and 41 nV/rtHz, but in vcii_loop pm_yout_deg fell to 43 at ss_cold and pm_zin_deg to 46 at ff_hot. Reducing the compensation capacitor at node a from 1 pF to 0.51 and 0.34 pF made it worse (pm_yout_deg 22 and 4 at tt).

## 2. Cause

Y of vcii_m is fed through R2 (50 kOhm). The gate capacitance of the larger pair, with R2, put a pole near 16 MHz on the Y node, inside the loop's crossover. The rising Y impedance of vcii_m above that pole also loads the Z buffer of vcii_p, which drives R2, and cost that loop its margin.

## 3. Fix

The pair is W/L 10/4 (40 um2 each) with 1 pF at node a, and the Z buffer of vcii_p has a 0.29 pF Miller capacitor with 10 kOhm. The worst margins are now 59 degrees (pm_yout_deg, ss_cold) and 67 degrees (pm_zin_deg, ff_hot). The noise of vcii_m is 4.6 pA/rtHz at 1 kHz and 1.46 pA/rtHz at 100 kHz at tt, which includes the thermal noise of R2 (0.57 pA/rtHz) and still misses the 1.5 pA/rtHz white budget with its 1/f corner below 1 kHz. A lower-noise Y amplifier for vcii_m needs its input capacitance kept off the Y node, for example by a PMOS pair or by a smaller pair with its own degeneration, and has not been tried.
