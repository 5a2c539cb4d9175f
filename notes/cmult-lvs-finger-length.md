# Short resistor fingers in the multiplier

## 1. Seen

The first LVS of the new layout reported xin/xrz as 28 um long against 29 um in the schematic, and xrcn as 68 um against 70 um. Every other resistor matched.

## 2. Cause

A folded resistor is drawn as equal fingers of l divided by the finger count. Both lengths are whole numbers in the schematic, so Tcl divided them as integers and drew fingers of 14 and 17 um instead of 14.5 and 17.5 um.

## 3. Fix

The finger length is computed in floating point. The extracted lengths then equal the schematic's.
