# Multiplier loop against xout's device length

## 1. What was seen

With xout's Y pair, replica and mirrors at L = 3 um (from 1 um), for less flicker noise at out, cmult_loop's margin at ff_hot and code 15 fell to 48.5 degrees with xin at a current gain of two (47.2 degrees with xin's resistors at 1,200 and 600 um), against the specification's 45. At L = 1 um it was 57.5 degrees but the noise at out was 60.5 uV at ff_hot. Runs: `signoff sim --schematic` of ch and cmult_loop at ff_hot and tt on variants of commit b70914c (notes/cmult-noise-budget.md, attempts A2, A2B, A2C); the run folders were not kept.

## 2. Cause

The turning mirrors' diode nodes in xout carry their gate capacitance, which grows with L while their gm falls, so their poles move down towards the multiplier loop's crossover near 2 MHz.

## 3. Fix

L = 2 um was kept first: 56.7 uV at out and 52.8 degrees at ff_hot, code 15, in run N2. It then cost the sampled tone's THD at 3.0 V (notes/vcii-xout-thd-length.md), and the cell has L = 1.5 um: 59.9 uV on the schematic and 57.2 uV on the drawn cell at ff_hot, with the multiplier loop at 60.2 and 58.3 degrees there. The sign-off run's figures are in the README.
