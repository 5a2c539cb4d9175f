# Full-scale tone at 1 MHz, ss_hot

## 1. Seen

With the conveyors of commit d63ce79, ch_oob on the schematic met both of its rows at tt, ss_cold, ff_cold and ff_hot, but at ss_hot the 0.5 V tone at 1 MHz left 6.20 mV of DC shift and 5.88 mV of residual at out (limits 5 mV). A transient of the same channel with every node saved put the whole shift in the first multiplier. n1 moved by 5.9 mV, and xin's gate line swung from 0.79 V to 2.81 V of the 3.0 V supply, 183 mV higher on average than at rest.

## 2. Cause

At 1 MHz C1 no longer dominates the input branch, and xin must carry about 2 uA peaks. Its NMOS sources had been left unbypassed, so on the sinking half-cycle only the 0.7 MOhm degeneration (more with high res) set the current, and the Y amplifier drove the gate line towards the supply to reach it. The Y loop left regulation on one half-cycle, and the unequal clipping rectified.

## 3. Fix

Both NMOS sources of xin got the same 0.5 pF gate-capacitor bypass as the PMOS sources (xcny and xcnx). This alone put the shift at 0.25 mV, but it doubled the pair's gm above the bypass corner, and xin's Y loop fell to 37.2 degrees at ss_cold and 38.3 degrees at ff_cold. A larger gate-line capacitor brings the crossover back down. Its size trades the Y loop against the attenuation at 1 MHz, as the following table shows. Each figure is from `signoff sim --schematic` of the channel.

| xcg (W x L, um) | pm of xin's Y loop, ss_cold | pm, ff_cold | att1m at ss_hot | ch_oob residual at ss_hot |
|---|---|---|---|---|
| 5 x 6, no NMOS bypass | 55.4 deg | 57.7 deg | 40.43 dB | 5.88 mV (shift 6.20 mV) |
| 5 x 6 | 37.2 deg | 38.3 deg | | |
| 10 x 10 | 51.9 deg | 53.7 deg | | 5.08 mV (shift 0.31 mV) |
| 10 x 14 | 58.0 deg | 60.5 deg | 39.31 dB | 5.57 mV (shift 0.30 mV) |

With xcg at 10 x 10 um the shift was mended but the residual at 1 MHz still stood 0.08 mV over its row, because the channel gives only about 40.4 dB at 1 MHz at ss_hot. The capacitor at the middle of each RF was therefore raised from 6 pF to 8 pF (a fourth plate), which put att1m at 42.6 dB and the residual at 3.74 mV there. The whole change (xcny, xcnx, xcg at 10 x 10 um, 8 pF at each midpoint) was then run at the five corners on the schematic (commit c42f233). ch_oob gave at most 2.03 mV of shift and 4.17 mV of residual, and vcii_loop at least 51.9 degrees.
