# LVS of the multiplier against the conveyors' wire loads

## 1. Seen

The first full run of signoff/cmult.toml failed lvs with "the schematic holds ideal elements, which can't be drawn: xin/cw_g, xin/cw_dy, ...", while `signoff extract` on the same layout matched.

## 2. Cause

cells/vcii_p.sp and cells/vcii_m.sp carry estimated wire loads (cw_* capacitors) for the conveyors' own benches. The multiplier's LVS reads the conveyors from those files, and an ideal element can't be matched by any layout.

## 3. Fix

`make layout` writes copies of both conveyors without their cw_* lines to build/layout/, and signoff/cmult.toml compares the drawn cell with those copies. The conveyors' own files keep their wire loads for the schematic benches.
