# LVS of the multiplier against the conveyors' wire loads

## 1. Seen

The first full run of signoff/cmult.toml failed lvs with "the schematic holds ideal elements, which can't be drawn: xin/cw_g, xin/cw_dy, ...", while `signoff extract` on the same layout matched.

## 2. Cause

cells/vcii_p.sp and cells/vcii_m.sp carry estimated wire loads (cw_* capacitors) for the conveyors' own benches. The multiplier's LVS reads the conveyors from those files, and an ideal element can't be matched by any layout.

## 3. Fix

The conveyors are drawn only inside the multiplier, so their estimated wire loads were taken out of cells/vcii_p.sp and cells/vcii_m.sp, and the extracted multiplier brings the real ones. signoff/cmult.toml compares the drawn cell with the cells as they stand. A schematic run (`signoff sim --schematic`) now has no wire load inside the conveyors, so the extracted multiplier is the reference for every channel figure.
