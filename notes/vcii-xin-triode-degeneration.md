# xin degeneration by MOS in triode: the large tones collapse it

## 1. What was seen

xin's four 800 um res_high_po degeneration resistors were replaced by chains of long MOS in triode (three PMOS 0.5/18 um with their gates on vssa, nine NMOS 0.5/18 um with their gates on vdda, about 1.1 to 1.6 MOhm each), which take a few tens of um2 against 855 um2 a resistor. In ch the noise at out fell to 54.4 uV at ff_hot (47.4 uV with xout's degeneration also doubled), but ch_oob's DC shift at 2.01 MHz was 6 to 11 mV at ff_hot, and 26.8 mV at 1 MHz in one combination, against 5 mV. A 1 pF bypass on each source did not cure it. Runs: `signoff sim --schematic` of ch and ch_oob at ff_hot and ff_cold on variants of commit b70914c; the run folders were not kept.

## 2. Cause

A triode MOS has the thermal noise of a resistor of its on-resistance, but it is linear only while its drain-source voltage stays well below its overdrive: its current limits near Vov/(2R), about 1 to 2 uA here. The class-AB mirror's rest current is set only by where the PMOS and NMOS degenerated currents are equal, so a large tone pumps it: a probe of xin at 2.01 MHz showed the gate line swinging from 0.73 to 2.69 V and the sources moving by 0.5 V, with N's mean 34 mV off. Poly resistors stay linear over the same peaks.

## 3. Fix

The degeneration stays poly. The noise is cut instead by a current gain of two from xin's Y to its X (notes/cmult-noise-budget.md), which needs no nonlinear device.
