# Z loops of the drawn conveyors: return ratio with right-half-plane poles

## 1. What was seen

vcii_loop breaks each loop with a Tian probe and refuses a loop gain that does not start near 0 degrees. On the drawn multiplier with resistor fingers of 16.67 um, it refused xin's or xout's Z loop ("loop gain starts at -136 to -152 degrees, so the feedback is not negative") at ff_cold, and with a 12 kOhm lead resistor before xout's gate-line capacitors also at tt and ff_hot; in `make crossings` it refused at seven of the twelve crossings. On the schematic every Z loop passed at every corner. Runs: `signoff sim` of vcii_loop on the drawn cell at the five corners, on the netlists of commits 52be50b and of the lead variant; the run folders were not kept.

## 2. Cause

A sweep of xin's Z loop from 1 Hz at ff_cold shows the return ratio flat at 2,265 up to 1 kHz, then a peak of 3,632 near 3 kHz through which the phase rises by about 190 degrees, against a single pole near 10 kHz on the schematic. A magnitude peak with a rising phase is a pair of right-half-plane poles: with the probe's loop opened, the Z buffer runs at its open-loop gain into R2 and xout, so the multiplier loop around it carries that gain too, and that circuit is unstable. The closed channel is stable (ch_startup settles at every corner, and ch's response is as designed), but a Bode margin of a return ratio with right-half-plane poles says nothing, so the refusal is right. Whether vcii_loop refused a drawing followed small changes: stripping the extracted wiring capacitance did not move it, nor did the kit's resistor model for the lead or the orientation of the output sinks, but resistor fingers of 25 um in place of 16.67 um (two heads fewer per 50 um of poly) did.

## 3. Fix, for now

The drawing uses fingers of 25 um again (20,337 um2 against 18,607 um2 with 16.67 um fingers). Every Z loop then passes at the five corners on the drawn cell: vcii_loop gives 51.6 to 62.5 degrees in run M1 (`signoff sim` of vcii_loop, cmult_loop and ch on the drawn cell at the five corners, commit beb2ae3). The margin to the boundary is not measured, so the item is open: a measurement that holds the multiplier loop open while it breaks a Z loop, or a Nyquist count of the return ratio's encirclements, would judge these loops whatever side of it a drawing lands on.
