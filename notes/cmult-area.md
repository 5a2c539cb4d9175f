# Drawn area of the multiplier

## 1. Seen

The multiplier is budgeted at 12,000 um2 drawn and 12 pF of MIM. The MIM held 11.73 pF in 5,776 um2 of plates in attempt 3 and holds 11.96 pF in 7,044 um2 in the current cell, all stacked over the device rows, so it adds no area. The drawn cell is 17,109 um2, and the area row of signoff/cmult.toml fails. Three arrangements were drawn, as listed in the following table.

| Attempt | Commit | Arrangement | Size (um) | Area (um2) |
|---|---|---|---|---|
| 1 | d176a05 | every row rises into a channel of its own, each transistor in its generator's guard ring, 9 rows and 9 channels | 99.23 x 193.64 | 19,215 |
| 2 | 6d77745 | rows in pairs facing one channel, the upper row turned upside down, 8 rows and 4 channels | 100.20 x 181.20 | 18,156 |
| 3 | e5d3f79 | transistors without rings, shared substrate and n-well taps, one n-well over each run of PMOS | 98.29 x 174.07 | 17,109 |
| 4 | bdf723b | as attempt 3, with xin's two NMOS bypass capacitors added to the two PMOS rows of xout, which become the widest | 108.07 x 172.72 | 18,666 |

## 2. Cause

The devices alone nearly fill the budget. layout/estimate.py gave 10,295 um2 for the devices of the schematic as attempt 3 draws them (10,877 um2 for the current schematic), with 0.5 um spacing and their taps but no wiring. With the generators' rings of attempts 1 and 2 it gave 11,457 um2. Poly resistors take more than half of it, because res_high_po of 0.35 um width is drawn at a 0.83 um pitch. The four 800 um degeneration resistors of xin need 3,420 um2, the eight 100 um resistors of xout about 1,250 um2, and the R2 and R3 array 830 um2.

In attempt 3 the area divides as shown in the following table.

| Part | Area (um2) |
|---|---|
| device rows, with taps and spacing | 10,630 |
| channels and gaps between rows (41.4 um of height) | 3,500 |
| trunk columns at both sides (13.9 um of width) | 2,411 |
| rows shorter than the widest | 568 |

The wiring is straight: metal2 stubs into metal1 tracks of a channel, and metal2 trunks at the sides for nets that leave their channel or reach a MIM plate. Every trunk net runs a track out to its side, so a channel holds 17 to 21 tracks and 40 trunks stand at the sides. Routing over the devices would recover most of the channels and trunks, but it needs a router, which the drawing script does not use.

## 3. Fix

None within the drawing. The budget can be met only with less resistor poly in the netlist (the degeneration of xin above all) or with wiring drawn over the devices. The area row stays failed until one of these is decided.
