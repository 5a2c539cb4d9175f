# adc_drv: sampler kick carried into n2

## 1 What was seen

With drv_settle rebuilt as the whole channel (trim code found by the shared search, 200 Ohm source, sampler clocked through 50 Ohm, cs preset 1 V away in both directions), the driver took 163 to 177 ns at tt, 260 ns at ff_hot and 306 ns at ss_low_3v0_85 to settle to 200 µV. The same driver settled in 66 ns on the driver-only bench (now drv_alone). Within 2 ns of the switch closing, n2 jumped by 0.30 to 0.39 V, rebounded by about 30 mV and then rang, first near 12 MHz and then near 4 MHz, with out following it to within a millivolt.

In a scratch copy of the channel whose driver input was fed from an ideal copy of n2, the channel settled in 67 ns at tt and 68 ns at ff_hot. The coupling through the driver's input was therefore the whole cause.

## 2 Cause

The sampler's 5 pF, 1 V away, pulls out and the pair's inverting gate by 0.37 V before the loop can answer. The pair (400/3 µm, 1200 µm² each) sat in an isolated p-well tied to the tail. In weak inversion most of its gate capacitance is to the well, so the tail and the well followed inn by 0.31 V, and M1 carried the step on to inp. Above a few MHz n2 is only about 0.3 pF against resistive paths, so the 90 fC that moved was enough to pull it by 0.27 V. That charge then passed through C1 and Rs into xin's Y port and onto CN, and the multiplier's slow mode (R3 and CN, near 200 ns) kept n2 moving long after out had recovered.

## 3 Attempts

Each lever was first tried alone in scratch copies of the cell, with the results in the following table (settling up and down, in ns).

| Change | tt | ff_hot | Cost |
|---|---|---|---|
| none | 163 / 177 | 237 / 260 | |
| 5 pF from tail to vssa | 140 / 279 | 163 / 302 | the tail slews on 80 µA when out is kicked up |
| 2 kOhm and 5 pF in front of the pair | 44 / 151 | 96 / 139 | 5 pF more at n2, in Ceq |
| pair 100/1 µm | 72 / 91 | 72 / 77 | drv_noise 14.6 µV at tt, 16.0 µV at ff_hot |
| output stage doubled | 127 / 133 | 133 / 140 | 1.1 mW |
| pair well on its own 50 kOhm and 5 pF | 129 / 183 | 181 / 189 | 2,500 µm² of MIM |

## 4 Fix

The three changes that cost no settling elsewhere were combined. The pair's well is held at the tail's DC through 50 kOhm and kept still by 5 pF to vssa, so the gate-to-well capacitance no longer links inn to inp. The pair is 350/1.5 µm (525 µm²), the least area that keeps drv_noise below its 8 µV budget, which cuts the remaining gate-to-source coupling to less than half. The output devices are twice as wide (640 µA at rest), which halves the time that out spends away from n2. The kick at n2 fell to 75 to 125 mV.

The figures after the change, from `signoff sim` of the schematic, are listed in the following table.

| Figure | Bench | Worst | Where | Before |
|---|---|---|---|---|
| Settling, five corners | drv_settle | 104.8 ns | ff_hot | 259.9 ns |
| Settling, crossings | drv_settle | 118.1 ns | ss_low_3v0_85 | 306.3 ns |
| Phase margin, gate closed and open | drv_loop | 60.0 deg | ff_cold | 44.6 deg |
| Driver noise, 10 Hz to 100 kHz | drv_noise | 7.93 µV | ff_hot | 6.6 µV |
| Channel noise, 10 Hz to 100 kHz | ch | 73.98 µV | ff_hot | 73.84 µV |
| Power at tt | ch_tran | 3.52 mW | tt | 2.47 mW |

The driver alone now settles in 30 to 35 ns (drv_alone). n2 carries about 1.5 pF less of the pair's gate capacitance, so the trim search picks code 6 at tt instead of 5 (19.58 kHz).
