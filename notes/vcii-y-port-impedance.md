# vcii_p Y port impedance at 5 MHz

## 1. What was seen

The Y port of vcii_p must stay below Rs/10 = 2 kOhm up to the multiplier's crossover near 5 MHz. In vcii_loop zy_kohm is 6.4 at tt, 7.4 at ss_cold and 5.7 at ff_hot. The target is unmet.

## 2. Cause

The Y port is held by the loop gain times the transconductance of the Y pair at 5 MHz. The pair rests at 0.46 uA (tt), so even with its degeneration bypassed its gm is near 30 uS (PMOS and NMOS together), and 2 kOhm needs a loop gain of about 17 at 5 MHz. That puts the crossover near 60 MHz, beyond the gate line and Y node poles (80 to 150 MHz). With the margin held above 50 degrees at every corner the crossover is 16 to 17 MHz, which gives a loop gain near 3.5 at 5 MHz.

## 3. Attempts and remaining options

The following table lists what was run in vcii_loop at tt.

| Change | zy_kohm | pm_yin_deg |
|---|---|---|
| 0.13 pF at node a | 3.3 | -21 |
| follower at 20 uA instead of 10 uA | 5.7 | 62 (from 58) |
| Y amplifier pair 80 um2 for noise | 6.4 | 53 (from 63) |

Doubling the follower current moved the margin by only 4 degrees, so the gate line is not the only limit. The options not yet tried are a flipped-voltage-follower shunt loop at Y whose fast inner node is buffered onto the gate line, and smaller Y pair devices to lower the gate line capacitance. The second trades against matching only weakly, because the in-band ratio of the degenerated pair is set by its resistors.

## 4. Later figures

The Y amplifier's dominant capacitor was raised later to hold the loop margins at ff_cold (notes/vcii-z-buffer-flicker.md). With it, vcii_loop gives 8.7 kOhm at tt and 4.4 to 16.4 kOhm over the five corners at 5 MHz (README, run D1). The item stays in signoff/pending.

With xin's X side at twice its Y current (commit 63e3aeb) the Y pair's share of the gate line's load grew, and vcii_ports gives 15.2 kOhm at tt and 9.5 to 23.9 kOhm over the five corners at 5 MHz in run N2 (notes/cmult-noise-budget.md). The loop rows still hold, and the item stays in signoff/pending. With xin's PMOS degeneration at three quarters (commit 2e43e1a, whose xin the cell keeps) it gives 14.3 kOhm at tt and 9.2 to 22.0 kOhm over the corners in run N3 (notes/vcii-xout-gate-line-lead.md).
