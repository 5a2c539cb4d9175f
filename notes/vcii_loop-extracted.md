# Conveyor loops on the extracted multiplier

## 1. Seen

The first sign-off run with the extracted multiplier (commit 69e9f24) gave no vcii_pm at any corner. benches/tian.py refused the Z loop of xin, whose phase had turned 239.7 degrees at its crossing near 14 MHz at tt. Read from the same raw file, the Z loops of xin and xout gave the same curve to three digits: 22.9 dB at 10 kHz against 60.5 dB on the schematic, rising to 17 dB near 1.7 MHz with the phase running through +180 degrees. The operating points of the two netlists agreed to 0.1 mV.

## 2. Cause

vcii_loop reads the conveyors' loops with both multiplier loops held open above DC by a 1 GH inductor between n and nx. nx is then driven only by xout's X output, a current source into some 35 fF, and it swings far. In the schematic nothing couples to it. In the drawn cell it has 2 to 6 fF to xout's mirror gates (pi, ni) and to its Z buffer's inner node b, and these closed paths that the channel never has, because n is a low-impedance node in use.

## 3. Fix

While the multiplier loops are held open, each nx carries 8 pF to vcm (of the order of C1 at n) in benches/channel_probed.inc. The capacitor is 1e-18 F when the loops are closed. vcii_loop then read every loop again. xout's Z loop, which drives only its own pin wire, had 43.6 degrees at tt on the extracted cell against 61.3 on the schematic. Its Miller capacitor went from 0.2 to 0.4 pF (14 x 14 um), which gave 62.2 degrees at tt and 56.0 at ff_hot. The least margin over the five corners was then 51.7 degrees (xin's Y loop, ss_cold), from `signoff sim` of commit ba52fca.
