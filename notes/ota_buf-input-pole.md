# ota_buf: phase margin lost to the input pole

## 1 Observation

The first cut of ota_buf had a 4.0 pF Miller capacitor and a 4.3 kOhm nulling resistor. In the ota_loop testbench at tt it gave a phase margin of 43.6 degrees at a unity-gain frequency of 4.5 MHz, below the 45 degrees required. The loop phase was already at -105 degrees at 0.7 MHz, well before the output pole could account for it.

## 2 Cause

The input pair is large for flicker noise (400/2 um each, about 1.6 pF of gate-source capacitance). In the unity-gain loop the tail node follows the inverting input, and the gate-source capacitance of xm2 couples that movement into inp. With 64 kOhm of source resistance at inp, this forms a pole near 2 to 3 MHz that cancels part of the differential input. A larger pair would make it worse, and a smaller one would miss the noise target.

## 3 Fix

The nulling resistor was raised to 10 kOhm and the Miller capacitor to 6 pF, so the left-half-plane zero (about 2.6 MHz) cancels the input pole. The sweep that led there is summarised in the following table (phase margin in degrees from ota_loop at 1.7 V input).

| Cc | Rz | tt | ss_cold |
|---|---|---|---|
| 4.0 pF | 4.3 kOhm | 43.6 | 50.6 |
| 4.0 pF | 10 kOhm | 70.8 | 81.5 |
| 6.0 pF | 4.3 kOhm | 51.6 | 58.6 |
| 6.0 pF | 10 kOhm | 80.5 | 89.2 |
| 8.5 pF | 10 kOhm | 88.2 | 94.7 |

With 6 pF and 10 kOhm the margin is 80.5 degrees at tt, 89.2 at ss_cold and 72.6 at ff_hot. The gain margin is 22 dB at tt (-180 degrees near 36 MHz). A second peak of the loop gain reaches -9.3 dB near 80 MHz, where the phase is far from -180 degrees.
