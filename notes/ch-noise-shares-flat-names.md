# Noise shares at out on the drawn multiplier

## 1. What was seen

ch's first per-part split of the noise at out grouped the multipliers' devices by the conveyor they belong to (xin, xout, and the rest of the cell). On the schematic it gave xin 61 %, xout 23 % and the rest 9 % at ff_hot. In run S9, on the drawn and extracted multiplier, it printed no xin or xout share at all and 90 to 93 % for "the rest of the cell", which the datasheet's curve labelled as R2, R3, Rs and damping.

## 2. Cause

The extracted netlist names the cell's devices flat (X0, X1, ...), so no device of the drawn cell matches a conveyor's path, and every one of them fell to the last pattern that matched the cell.

## 3. Fix

ch takes both multipliers as one part (commit 543a130), and the grouping is one function, meas.noise.parts, for ch and ch_cs_noise alike, which refuses a split that does not add up to the total (tests/test_noise.py). The split inside the multipliers stands in notes/cmult-noise-budget.md, from the schematic, where the devices keep their names. The curves of doc/noise.png were drawn again from run S9 with the corrected grouping.
