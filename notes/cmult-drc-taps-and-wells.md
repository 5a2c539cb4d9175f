# Taps and wells of ringless transistors in the multiplier

## 1. Seen

Attempt 3 of the area work drew the transistors without their generators' guard rings, with one tap at the start of each run. Magic's full rules then reported the violations in the following table.

| Rule | Meaning |
|---|---|
| LU.2, LU.3 | diffusion farther than 15 um from a tap of its well |
| diff/tap.17 | n-well enclosure of thick-oxide P diffusion below 0.33 um |
| diff/tap.19 | n-well enclosure of a thick-oxide n-tap below 0.33 um |
| nwell.8 | thick-oxide n-wells of different nets closer than 2.0 um |
| diff/tap.16, poly.6, psd.5a, psd.5b, hvntm.1 | a tap butting the last diffusion of a run |
| li.5 | local interconnect overlap of the tap contact below 0.08 um along its length |

## 2. Cause

The generator's PMOS well without a guard ring encloses the diffusion by 0.18 um, the thin-oxide value. Runs of wide devices (the 17 um gate capacitors, the 40 um pairs) leave diffusion beyond the latch-up reach of a single tap. The well of an n-tap began at the row's edge, 0.3 um from the tap diffusion. The tap added after a wide device was placed without spacing, and the gap between n-well runs did not count the wells' own overhang.

## 3. Fix

Every run of PMOS of one body net gets one n-well 0.2 um beyond its devices' boxes, and runs of different nets stand 2.4 um apart. A tap is added before a device, and after it where needed, whenever diffusion would lie more than 14 um from the last tap. Taps keep the normal device spacing, and the local interconnect on a tap contact runs 0.08 um past its ends.
