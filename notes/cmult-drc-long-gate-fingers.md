# Long gate capacitors beyond the latch-up reach in the multiplier

## 1. Seen

With xin's X-side bypass capacitors at w = 20 um and l = 17 um, the first sign-off of the rebalanced multiplier reported one error in Magic's full rules: LU.3, P-diffusion more than 15 um from an n-tap, at (58.975, 78.01) um, which lies in xin_xcnx. The KLayout deck reported none.

## 2. Cause

A transistor is folded into fingers of at most 10 um of width, so the two capacitors were drawn as two fingers of 17 um gates each, 35 um across. Folded fingers share their middle diffusion stripe, and the taps stand only at a device's sides, so that stripe lay about 17.6 um from the nearest tap. The layout script checked the reach only between devices, never inside one. The 10 um capacitors of the previous netlist have one finger and no middle stripe, so the script had never met the case.

## 3. Fix

The layout script draws a transistor whose middle stripe would lie beyond the reach as one device per finger, in parallel, and the row's tap rule then puts a tap between them. xin_xcpx and xin_xcnx are drawn as two devices of w = 10 um each. LVS merges the parallel halves and matches, and both decks report no error. The row grows by about 1.5 um.
