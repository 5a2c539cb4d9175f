# Drawn area of the multiplier

## 1. Seen

The multiplier is budgeted at 12,000 um2 drawn and 12 pF of MIM. The MIM holds 11.96 pF in 7,044 um2 of plates, all stacked over the device rows, so it adds no area. The drawn cell is 115.54 x 172.96 um, 19,984 um2, and the area row of signoff/cmult.toml fails. The arrangements drawn are listed in the following table. Attempts 5 to 8 draw the netlist in which xin's X side carries twice its Y current, R2 has eight units and xout's pairs and mirrors have L = 2 um.

| Attempt | Commit | Arrangement | Size (um) | Area (um2) |
|---|---|---|---|---|
| 1 | d176a05 | every row rises into a channel of its own, each transistor in its generator's guard ring, 9 rows and 9 channels | 99.23 x 193.64 | 19,215 |
| 2 | 6d77745 | rows in pairs facing one channel, the upper row turned upside down, 8 rows and 4 channels | 100.20 x 181.20 | 18,156 |
| 3 | e5d3f79 | transistors without rings, shared substrate and n-well taps, one n-well over each run of PMOS | 98.29 x 174.07 | 17,109 |
| 4 | bdf723b | as attempt 3, with xin's two NMOS bypass capacitors added to the two PMOS rows of xout, which become the widest | 108.07 x 172.72 | 18,666 |
| 5 | 63e3aeb | the placement plan of attempt 4 on the new netlist: xin's wider X side lengthens the rows that hold it, and one row is 120.7 um long | 134.56 x 172.72 | 23,241 |
| 6 | not kept | resistor fingers of 16.67 um in place of 25 um, so that resistor rows are 22.49 um high, and three such rows, xout's NMOS-side resistors beside the array | 116.60 x 164.27 | 19,154 |
| 7 | not kept | as attempt 6, with xout's resistors beside xin's banks in two rows and the array in a row of 17.42 um; Magic reported one LU.3 error in xin_xcnx | 117.13 x 158.55 | 18,571 |
| 8 | d829fa9 | as attempt 7, with xin_xcpx and xin_xcnx drawn as two devices each with a tap between | 117.58 x 156.75 | 18,431 |
| 9 | not kept | as attempt 8 on the final netlist (xin's PMOS resistors at 600 and 300 um, in one bank Y X Y; CN 0.61 pF); vcii_loop refused a Z loop of the drawn cell at ff_cold (notes/vcii-z-loop-return-ratio.md) | 117.58 x 156.30 | 18,377 |
| 10 | beb2ae3 | as attempt 9 with resistor fingers of 25 um again | 117.58 x 172.96 | 20,337 |
| 11 | a5cae13 | as attempt 10, with xout's pairs and mirrors at L = 1.5 um; the current cell | 115.54 x 172.96 | 19,984 |

## 2. Cause

The rest of this section describes attempt 8, whose plan the current cell keeps. The current cell's resistor fingers are 25 um again (attempts 10 and 11), so its three resistor rows are 30.82 um high and the cell is 16.21 um taller; xin's PMOS bank holds 24 and 12 fingers in the order Y X Y, its NMOS bank 32 and 16 in the order Y X Y Y X Y, and layout/estimate.py gives 10,645 um2 for its devices.

The devices alone nearly fill the budget. layout/estimate.py gives 11,209 um2 for the devices of the current schematic as the current cell folds them, with 0.5 um spacing and their taps but no wiring (10,295 um2 for the schematic of attempt 3 with 25 um resistor fingers, and 11,457 um2 with the generators' rings of attempts 1 and 2). Poly resistors take more than half of it, because res_high_po of 0.35 um width is drawn at a 0.83 um pitch. As drawn, with 0.5 um spacing, xin's two banks of degeneration resistors (800 um and 400 um on each side) take 2,900 um2, the eight 100 um resistors of xout 1,230 um2, and the R2 and R3 array 890 um2.

xin's degeneration resistors set its current gain of two by their ratio. Each polarity's Y and X resistors are one bank of 16.67 um fingers, 48 for Y and 24 for X, drawn in six parts of eight fingers in the order Y X Y Y X Y with a dummy finger at each end, so both centroids lie at the bank's middle. The parts of one resistor join through three short tracks in the channel, and the X-side pair devices stand beside the Y-side ones in the row across the channel. The R2 and R3 array stays in common centroid with a dummy at each end.

In the current cell the area divides as shown in the following table.

| Part | Area (um2) |
|---|---|
| device rows, with taps and spacing | 11,668 |
| channels and gaps between rows (40.5 um of height) | 4,187 |
| trunk columns at both sides (14.3 um of width) | 2,242 |
| rows shorter than the widest | 334 |

The rows are 98.4 to 103.3 um long. Three are taller than the transistor rows: xin's two banks with xout's resistors (22.49 um) and the array with the trim switches (17.42 um). With 25 um fingers the two resistor rows were 30.82 um high and only 71 um long, so they either left room empty or held short transistors in a tall row; 16.67 um divides 800, 400 and 100 um into even finger counts and balances their length with the transistor rows. Fingers of 12.5 um would lower the three tall rows to 18.32 um but lengthen every row; drawn on the rows of attempt 8 they gave 140.50 x 148.86 um, and a rebalanced plan was estimated at about 18,300 um2, too close to attempt 8 to be drawn.

The wiring is straight: metal2 stubs into metal1 tracks of a channel, and metal2 trunks at the sides for nets that leave their channel or reach a MIM plate. Every trunk net runs a track out to its side, so a channel holds 14 to 23 tracks and 33 trunks stand at the sides. Routing over the devices would recover most of the channels and trunks, but it needs a router, which the drawing script does not use.

## 3. Fix

None within the drawing. The budget can be met only with less resistor poly in the netlist (the degeneration of xin above all) or with wiring drawn over the devices. The area row stays failed until one of these is decided.

## 4. The drawing script

layout/cmult.tcl reads the schematic and draws from placement tables (rows, MIM columns, resistor banks) with loops over them. It is 1,011 lines against 1,017 before attempt 5: the interleaved banks of xin and the gate capacitors drawn finger by finger added about 50 lines, and a clean-up of repeated lookups, generator calls and track fitting removed about 57, with every DRC and LVS check kept (the clean-up commit c8fd0a5 draws the same cell as d829fa9, compared .mag by .mag). Most of the script is its own row placer and track fitter, which a shorter script would give up only together with the straight wiring described in section 2.
