# Large tones at 3.0 V and 85 C after the noise redesign

## 1. What was seen

After xin's current gain of two and R2 at 100 kOhm (commit 63e3aeb), the review of the change (doc/design_review.rst, T1 to T3) ran ch_oob at crossings of the ranges outside the five corners. With ss devices, low passives, 3.0 V and 85 C (crossing ss_low_3v0_85) a 0.5 V tone at 2.01 MHz left -61.4 mV of DC at out on the schematic and -34.9 mV on the drawn cell, against at most 5 mV; the cell of commit b70914c gave +0.28 mV there. With ff devices, nominal passives, 3.0 V and 85 C (ff_3v0_85) the tones at 100 to 500 kHz left -5.0 to -7.7 mV. The five corners of the specification passed. The multiplier loop also fell to 43.9 degrees at code 15 at ss_low_3v0_85.

## 2. Cause

The current into R2 is k times C1's, so with R2 at 100 kOhm node N and Z swing twice as far as with 50 kOhm. At 3.0 V the top of N's swing leaves xin's X PMOS, which carries twice the Y current through its degeneration, with about 25 mV of source-drain voltage at ss_hot and 100 kHz (probe of the review), and the mirror's ratio falls at the peaks. The 2.01 MHz shift followed the size of xout's gate-line capacitors, which were doubled to hold xout's Y loop with R2 at 100 kOhm (notes/vcii-xout-y-loop-r2.md): with 100 um2 each it was gone, with 200 um2 it was -55 mV. A larger CN (0.61 and 0.68 pF) restored the multiplier loop's margin at the crossing but did not remove the shift.

## 3. Attempts

Every run is `signoff sim --schematic` of ch_oob at the two crossings (benches/crossings.toml) and of vcii_loop, on variants of the netlist; the run folders were not kept. The table gives the shift at 2.01 MHz at ss_low_3v0_85, the worst shift from 100 to 500 kHz at ff_3v0_85 (for the 18 kOhm line, at 250 kHz only), and xout's Y loop at ss_cold and at the crossing ff_high_3v6_m40; a dash is a run not made. Each line below the second keeps the PMOS resistors at 3/4.

| Variant | 2.01 MHz shift | 100 to 500 kHz | Y loop, ss_cold | Y loop, ff_high_3v6_m40 |
|---|---|---|---|---|
| 63e3aeb with CN 0.61 pF | -55.5 mV | -7.7 mV | 54.5 deg | - |
| xin's PMOS resistors at 3/4 (600 and 300 um) | -55.8 mV | -1.5 mV | - | - |
| and gate-line capacitors 140 um2 each | +0.41 mV | -1.5 mV | 42.0 deg | - |
| and 200 um2 behind a 25 kOhm lead resistor | -0.95 mV | -1.6 mV | 46.6 deg | 34.1 deg |
| 200 um2 behind 18 kOhm | -33.4 mV | -1.5 mV | 65.1 deg | 54.9 deg |
| 200 um2 behind 12 kOhm | -43.4 mV | -1.5 mV | 74.4 deg | 74.3 deg |
| 100 um2 behind 12 kOhm | +0.48 mV | -1.5 mV | 45.6 deg | 48.8 deg |
| 140 um2 behind 12 kOhm (kept) | +0.45 mV | -1.5 mV | 59.3 deg | 61.4 deg |

The shift at 2.01 MHz is not monotonic in the lead resistor, so the kept point was also run at the five corners (run N3 below).

## 4. Outcome

The last line of the table passed every bench run on the schematic at the five corners (run N3: `signoff sim --schematic` of ch, ch_cs_noise, ch_oob, ch_startup, cmult_loop, vcii_loop and vcii_ports; noise at out 37.8 to 58.8 uV, cmult_loop 63.4 degrees or more, vcii_loop 59.3 degrees or more). On the drawn cell, vcii_loop then refused its Z loops at tt, ff_cold and ff_hot, because their return ratio acquired right-half-plane poles (notes/vcii-z-loop-return-ratio.md); without the lead resistor the same drawing gave 65.4 degrees for xout's Z loop at tt. The lead was taken out again.

The cell keeps xin's PMOS degeneration at three quarters (600 and 300 um, the ratio of two kept), which removes the shifts of -5 to -8 mV at 100 to 500 kHz at ff_3v0_85, and xout's gate-line capacitors at 200 um2 each without a lead, with CN at 0.61 pF. The 2.01 MHz shift at 3.0 V and 85 C stays unmended: -55.8 mV on the schematic with these values at ss_low_3v0_85, and on the drawn cell -37.6 mV there and -28.4 mV at ff_3v0_85 with xout at L = 1.5 um (run X8 of notes/crossings.md; -36.2 and -30.5 mV at L = 2 um in run X6), crossings outside the specification's five corners, where the drawn cell reads at most 2.55 mV in magnitude. It is listed in notes/crossings.md and in doc/design_review.rst (Q2). Three attempts are recorded in the table above (the gate-line capacitors smaller, behind a lead resistor, and CN larger); the next to try is a lead that holds xout's Y loop without loading the gate line at 2 MHz and that is checked on the drawn cell, or a lower R2 with a larger CN, which the MIM budget does not yet allow.
