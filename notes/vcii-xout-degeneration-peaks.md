# xout degeneration doubled: the large tones shift out at ff

## 1. What was seen

xout's eight 100 um degeneration resistors were doubled to 200 um, which lowers their noise current and the pair's. ch_oob then read -4 to -7 mV of DC shift at out at 100 to 500 kHz at ff_hot and ff_cold, against 5 mV. Runs: `signoff sim --schematic` of ch_oob at ff_hot and ff_cold on variants of commit b70914c with R2 doubled; the run folders were not kept.

## 2. Cause

xout's X current is k times xin's, whatever R2 is, so xout carries peaks of 7 to 9 uA for 0.5 V tones at 100 to 500 kHz at the top codes. With 200 um (about 175 kOhm) the degenerated pair runs out of headroom on those peaks, its rest current is pumped, and the shift appears at n.

## 3. Fix

xout keeps its 100 um resistors. Its noise is lowered instead by longer devices (L = 2 um) and by R2 at 100 kOhm, which halves the current noise that R2 and the Z buffer put into xout's Y (notes/cmult-noise-budget.md).
