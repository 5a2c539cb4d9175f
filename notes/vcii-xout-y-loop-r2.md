# xout's Y loop with R2 at 100 kOhm

## 1. What was seen

With R2 raised from 50 to 100 kOhm, vcii_loop's margin of xout's Y loop (pm_yo) fell to 32.7 degrees at ss_cold, against the specification's 45. Run: `signoff sim --schematic` of vcii_loop at the five corners on a variant of commit b70914c; the run folder was not kept.

## 2. Cause

xout's Y node is fed through R2, so R2 with the Y node's capacitance sets a pole of the Y loop (notes/vcii-xout-noise-stability.md). Doubling R2 halved that pole's frequency, and at ss_cold it came close to the loop's crossover.

## 3. Fix

The dominant capacitors on xout's gate line, xcgn and xcgp, are doubled to 200 um2 each, which lowers the crossover below the moved pole. In run N2 (notes/cmult-noise-budget.md) the worst Y loop of xout is 54.5 degrees at ss_cold and every vcii_loop margin is 54.5 degrees or more.
