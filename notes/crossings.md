# Crossings of the ranges

## 1. Runs

`make crossings` runs each block's shortest bench once at the twelve crossings of benches/crossings.toml, with the extracted multiplier, outside CI. Each crossing is named by process, passives, supply and temperature (ss_low_3v0_m40 is ss devices with low res and cap at 3.0 V and -40 C, and sf and fs are at 3.3 V and 27 C). Run X1 was made on commit ba52fca. The margins are in degrees, and a miss of a row is marked.

The results of run X1 are listed in the following table.

| Crossing | Code | Corner (kHz) | att500k (dB) | att5m (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.195 | 42.1 | 48.552 | 59.529 | 54.36 | 52.25 | 90.38 | 61.37 | 43.48 |
| ss_low_3v0_85 | 11 | 19.027 | 42.373 | 53.056 | 74.365 | 43.99 (missed) | 51.3 | 102.39 | 63.79 | 62.02 |
| ss_low_3v6_m40 | 11 | 20.356 | 42.045 | 49.953 | 60.685 | 58.98 | 53.55 | 87.93 | 60.92 | 70.44 |
| ss_low_3v6_85 | 11 | 19.172 | 42.382 | 53.195 | 75.493 | 48.5 | 52.86 | 101.73 | 63.82 | 61.35 |
| ff_high_3v0_m40 | 0 | 21.129 | 41.834 | 66.29 | 49.435 | 71.25 | 49.13 | 63.66 | 64.37 | 63.43 |
| ff_high_3v0_85 | 0 | 19.882 | 41.752 | 68.523 | 61.934 | 63.84 | 61.16 | 91.6 | 66.83 | 80.44 |
| ff_high_3v6_m40 | 0 | 21.143 | 41.903 | 67.299 | 50.294 | 73.67 | 43.54 (missed) | 65.07 | 64.4 | 60.01 |
| ff_high_3v6_85 | 0 | 19.894 | 41.906 | 69.095 | 62.834 | 66.22 | 57.16 | 90.74 | 67.1 | 77.04 |
| ff_3v0_85 | 10 | 19.139 | 41.833 | 54.052 | 72.323 | 48.84 | 53.46 | 101.98 | 64.6 | 63.45 |
| ss_3v6_m40 | 1 | 20.453 | 42.595 | 66.188 | 51.651 | 71.38 | 45.62 | 66.14 | 63.47 | 74.09 |
| sf | 4 | 20.434 | 41.968 | 60.074 | 61.097 | 60.52 | 59.21 | 91.84 | 64.65 | 63.17 |
| fs | 4 | 20.456 | 41.909 | 60.146 | 61.304 | 60.69 | 58.22 | 90.66 | 63.91 | 62.86 |

Every row of the specification held at every crossing in run X1, except two loop margins. xin's Y loop gave 43.5 degrees at ff_high_3v6_m40, and the multiplier loop gave 44.0 degrees at ss_low_3v0_85 at code 15 (46.5 at the code that this process uses, 11). The output noise exceeded only the 60 uV stretch row, at eight crossings. The trim search picked code 0 for ff with high res and cap, where code 0 gives 20.53 kHz at 27 C and 3.3 V, so the range holds the target with 2.7 % in hand at its end. The 5 MHz attenuation at ss_low_3v0_m40, 38.8 dB in an earlier build, was 48.6 dB.

## 2. Attempts

The two misses were mended by the following changes, each run at the two crossings and at ff_hot, where the 1 MHz attenuation and the ch_oob residual have the least margin.

| xcg (W x L, um) | CN (um) | cmult_pm, ss_low_3v0_85 | vcii_pm, ff_high_3v6_m40 | att1m at ff_hot | ch_oob residual at ff_hot |
|---|---|---|---|---|---|
| 10 x 10 | 15.8 | 43.99 | 43.54 | 41.55 dB | 4.18 mV |
| 10 x 12 | 17.0 | 48.96 | 47.08 | 40.10 dB | 4.94 mV |
| 10 x 14 | 17.5 | 50.26 | 50.35 | 39.33 dB (missed) | 5.40 mV (missed) |
| 10 x 12 | 15.8 | 43.07 | 47.10 | 41.25 dB | 4.33 mV |
| 10 x 12 | 16.4 | 46.28 | 47.07 | 40.67 dB | 4.63 mV |

A larger CN lowers the pole at N, which steadies the multiplier loop at the top code but lets k(s) fall earlier above the band, so the 1 MHz attenuation at ff_hot pays for it. The last line was kept (commit 00d7856). Run X2 repeats the whole crossings run on that commit.

The results of run X2 are listed in the following table. Every row of the specification held at every crossing. The least loop margin was 46.3 degrees (multiplier at code 15, ss_low_3v0_85), the corner after trim lay between 18.99 and 21.10 kHz, and only the 60 uV stretch row of the noise was exceeded, at eight crossings (at most 75.4 uV).

| Crossing | Code | Corner (kHz) | att500k (dB) | att5m (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.153 | 41.776 | 48.532 | 59.486 | 56.45 | 52.75 | 90.21 | 61.55 | 40.97 |
| ss_low_3v0_85 | 11 | 18.987 | 42.022 | 52.91 | 74.308 | 46.28 | 51.46 | 102.9 | 63.99 | 60.68 |
| ss_low_3v6_m40 | 11 | 20.313 | 41.712 | 50.022 | 60.641 | 61 | 53.89 | 88.62 | 61.25 | 69.74 |
| ss_low_3v6_85 | 11 | 19.132 | 42.021 | 53.108 | 75.437 | 50.63 | 52.89 | 102.24 | 64.04 | 60.76 |
| ff_high_3v0_m40 | 0 | 21.088 | 41.456 | 66.12 | 49.406 | 73.26 | 52.33 | 63.54 | 64.68 | 62.64 |
| ff_high_3v0_85 | 0 | 19.843 | 41.299 | 68.297 | 61.896 | 65.91 | 64.01 | 91.32 | 67.02 | 79.96 |
| ff_high_3v6_m40 | 0 | 21.103 | 41.521 | 67.213 | 50.265 | 75.65 | 47.07 | 64.67 | 64.63 | 60.6 |
| ff_high_3v6_85 | 0 | 19.855 | 41.451 | 68.915 | 62.796 | 68.26 | 60.55 | 90.99 | 67.23 | 77.43 |
| ff_3v0_85 | 10 | 19.097 | 41.453 | 53.904 | 72.267 | 50.98 | 53.66 | 102.52 | 64.81 | 62.23 |
| ss_3v6_m40 | 1 | 20.415 | 42.215 | 66.099 | 51.622 | 73.41 | 49.16 | 65.59 | 63.74 | 58.98 |
| sf | 4 | 20.393 | 41.587 | 59.935 | 61.056 | 62.59 | 60.68 | 92.15 | 64.88 | 62.55 |
| fs | 4 | 20.415 | 41.529 | 60.008 | 61.264 | 62.77 | 61.32 | 90.83 | 64.16 | 62.33 |


## 3. Run X3, after the stopband pole

Run X3 is `make crossings` on commit bdf3c68, with the 64 kOhm and 10 pF pole before ota_buf, R3 on 16 fixed units and ota_buf's 3.4 kOhm nulling resistor. Its results are listed in the following table. Every row of the specification held at every crossing, and no run failed. The stopband held at least 46.21 dB (ss_low_3v6_m40) and the image bands at least 50.79 dB (ss_low_3v0_85). The least loop margin was 47.1 degrees (conveyors, ff_high_3v6_m40), the corner after trim lay between 19.32 and 21.28 kHz, and only the 60 uV stretch row of the noise was exceeded, at seven crossings (at most 73.6 uV).

| Crossing | Code | Corner (kHz) | att500k (dB) | Stopband (dB) | Image bands (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.779 | 46.834 | 46.281 | 53.313 | 57.95 | 57.67 | 52.56 | 90.22 | 61.55 | 40.99 |
| ss_low_3v0_85 | 11 | 19.575 | 47.46 | 46.97 | 50.786 | 72.492 | 47.6 | 51.37 | 82.71 | 63.99 | 60.74 |
| ss_low_3v6_m40 | 11 | 20.925 | 46.766 | 46.21 | 53.387 | 59.096 | 62.2 | 53.84 | 90.93 | 61.25 | 69.55 |
| ss_low_3v6_85 | 11 | 19.707 | 47.458 | 46.962 | 52.285 | 73.615 | 51.93 | 52.81 | 83.26 | 64.04 | 60.81 |
| ff_high_3v0_m40 | 1 | 20.526 | 50.435 | 49.81 | 59.098 | 48.756 | 74.36 | 53.41 | 110.68 | 64.67 | 62.93 |
| ff_high_3v0_85 | 1 | 19.324 | 50.782 | 50.23 | 58.091 | 61.134 | 67.09 | 64.72 | 100.39 | 67.01 | 80.22 |
| ff_high_3v6_m40 | 1 | 20.538 | 50.488 | 49.86 | 59.315 | 49.599 | 76.73 | 47.1 | 111.28 | 64.6 | 60.79 |
| ff_high_3v6_85 | 1 | 19.334 | 50.919 | 50.362 | 58.45 | 62.017 | 69.42 | 61.55 | 100.89 | 67.21 | 77.65 |
| ff_3v0_85 | 10 | 19.722 | 47.121 | 46.648 | 51.587 | 70.484 | 52.28 | 53.55 | 84.18 | 64.81 | 62.3 |
| ss_3v6_m40 | 1 | 21.279 | 50.344 | 49.689 | 59.386 | 50.571 | 74.51 | 49.78 | 109.85 | 63.74 | 59.15 |
| sf | 5 | 20.081 | 48.941 | 48.394 | 55.384 | 60.17 | 63.79 | 60.47 | 95.18 | 64.88 | 62.71 |
| fs | 5 | 20.094 | 48.891 | 48.344 | 55.334 | 60.384 | 63.96 | 61.2 | 96.08 | 64.16 | 62.48 |

## 4. Run X4, with the 6 pF pole and 18 fixed units

Run X4 is `make crossings` on commit 7c80ffb, with the 96 kOhm and 6 pF pole before ota_buf and R3 on 18 fixed units (notes/cmult-ratio-at-code-5.md). Its results are listed in the following table. Every row of the specification held at every crossing, and no run failed. The stopband held at least 45.79 dB (ss_low_3v6_m40) and the image bands at least 49.31 dB (ss_low_3v0_85). The least loop margin was 46.6 degrees (conveyors, ff_high_3v6_m40), the corner after trim lay between 18.72 and 20.61 kHz, and only the 60 uV stretch row of the noise was exceeded, at eight crossings (at most 74.7 uV).

| Crossing | Code | Corner (kHz) | att500k (dB) | Stopband (dB) | Image bands (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.343 | 46.383 | 45.859 | 52.437 | 58.883 | 57.09 | 52.53 | 90.81 | 61.55 | 41.02 |
| ss_low_3v0_85 | 11 | 19.166 | 46.958 | 46.497 | 49.311 | 73.603 | 46.99 | 51.36 | 83.34 | 63.99 | 60.77 |
| ss_low_3v6_m40 | 11 | 20.493 | 46.312 | 45.786 | 52.508 | 60.029 | 61.62 | 53.83 | 91.47 | 61.24 | 69.67 |
| ss_low_3v6_85 | 11 | 19.302 | 46.954 | 46.487 | 50.908 | 74.725 | 51.32 | 52.84 | 83.85 | 64.03 | 60.82 |
| ff_high_3v0_m40 | 1 | 19.88 | 50.063 | 49.476 | 58.111 | 49.515 | 73.81 | 52.72 | 111.37 | 64.65 | 62.86 |
| ff_high_3v0_85 | 1 | 18.717 | 50.326 | 49.815 | 56.979 | 62.015 | 66.51 | 64.62 | 100.31 | 67 | 80.14 |
| ff_high_3v6_m40 | 1 | 19.892 | 50.118 | 49.528 | 58.336 | 50.361 | 76.18 | 46.55 | 111.98 | 64.59 | 60.68 |
| ff_high_3v6_85 | 1 | 18.726 | 50.468 | 49.951 | 57.351 | 62.902 | 68.84 | 60.85 | 100.77 | 67.2 | 77.53 |
| ff_3v0_85 | 10 | 19.287 | 46.606 | 46.164 | 50.259 | 71.594 | 51.67 | 53.55 | 84.73 | 64.8 | 62.32 |
| ss_3v6_m40 | 1 | 20.61 | 50.026 | 49.408 | 58.454 | 51.328 | 73.95 | 49.19 | 110.4 | 63.73 | 59.06 |
| sf | 5 | 19.543 | 48.476 | 47.962 | 54.413 | 61.134 | 63.21 | 60.55 | 95.34 | 64.87 | 62.69 |
| fs | 5 | 19.555 | 48.423 | 47.909 | 54.359 | 61.343 | 63.38 | 61.28 | 96.27 | 64.15 | 62.46 |

## 5. Run X5, with the multiplier redesigned for noise

Run X5 is `make crossings` on commit beb2ae3, with xin's X at twice its Y current, R2 at 100 kOhm, xout's pairs and mirrors at L = 2 um, CN at 0.61 pF and resistor fingers of 25 um in the drawing (notes/cmult-noise-budget.md, notes/vcii-xout-gate-line-lead.md). Its results are listed in the following table. Every row of the specification held at every crossing, and no run failed. The stopband held at least 43.95 dB (ss_low_3v6_m40) and the image bands at least 46.18 dB (ss_low_3v0_85). The least loop margin was 47.9 degrees (multiplier, ss_low_3v0_85), the corner after trim lay between 19.11 and 21.27 kHz, and the noise at out was at most 55.98 uV, so the 60 uV stretch row also held at every crossing.

| Crossing | Code | Corner (kHz) | att500k (dB) | Stopband (dB) | Image bands (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.571 | 44.857 | 44.38 | 50.093 | 44.712 | 59.23 | 51.59 | 90.83 | 61.88 | 40.56 |
| ss_low_3v0_85 | 11 | 19.302 | 45.52 | 45.109 | 46.181 | 55.921 | 47.87 | 48.96 | 83.34 | 64.37 | 60.96 |
| ss_low_3v6_m40 | 11 | 21.27 | 44.431 | 43.949 | 49.877 | 44.95 | 65.32 | 52.09 | 91.47 | 61.74 | 75.48 |
| ss_low_3v6_85 | 11 | 19.943 | 45.166 | 44.746 | 48.07 | 55.977 | 53.84 | 49.76 | 83.85 | 64.37 | 61.67 |
| ff_high_3v0_m40 | 0 | 21.189 | 48.53 | 47.974 | 56.243 | 36.099 | 76.28 | 54.16 | 111.37 | 64.79 | 64.86 |
| ff_high_3v0_85 | 0 | 19.896 | 48.82 | 48.35 | 55.071 | 45.191 | 68.6 | 61.36 | 100.3 | 66.89 | 82.11 |
| ff_high_3v6_m40 | 0 | 21.21 | 48.559 | 47.997 | 56.477 | 36.894 | 78.79 | 56.22 | 111.98 | 64.35 | 86.32 |
| ff_high_3v6_85 | 0 | 19.921 | 48.922 | 48.444 | 55.466 | 45.984 | 71.15 | 62.43 | 100.78 | 66.98 | 79.33 |
| ff_3v0_85 | 10 | 19.105 | 45.386 | 44.999 | 47.439 | 55.048 | 52.08 | 51.24 | 84.71 | 65.11 | 62.97 |
| ss_3v6_m40 | 1 | 21.195 | 48.492 | 47.928 | 56.206 | 36.834 | 78.19 | 57.7 | 110.41 | 63.67 | 85.9 |
| sf | 4 | 20.47 | 47.031 | 46.554 | 52.308 | 45.212 | 65.04 | 58.87 | 95.34 | 65.02 | 64.39 |
| fs | 4 | 20.494 | 46.961 | 46.483 | 52.273 | 45.341 | 65.34 | 59.65 | 96.26 | 64.37 | 63.94 |

`make crossings` runs neither cmult_ratio nor ch_oob. Run X6 is `signoff sim benches/crossings.toml ch_oob` on the drawn cell of commit 9e7935f at three crossings. With ss devices, low passives, 3.6 V and 85 C every shift was at most 3.86 mV in magnitude (-3.86 mV at 2.01 MHz). At 3.0 V and 85 C the tone at 2.01 MHz left -36.2 mV with ss devices and low passives and -30.5 mV with ff devices and nominal passives, against 5 mV, while the other tones stayed within 2.5 mV. On the schematic the same crossings gave -55.8 and -2.4 mV at 2.01 MHz. The miss is kept in signoff/pending (oob_crossing_2m01) with its attempts in notes/vcii-xout-gate-line-lead.md. At the five corners the drawn cell gives at most 2.55 mV (ch_oob, `signoff sim` at commit 9e7935f). An earlier drawing, with resistor fingers of 16.67 um, had vcii_loop refuse a Z loop at seven crossings (notes/vcii-z-loop-return-ratio.md).

## 6. Run X7, with xout at L = 1.5 um

Run X7 is `make crossings` on commit a5cae13, the cell of run X5 with xout's pairs, replica and mirrors at L = 1.5 um (notes/vcii-xout-thd-length.md). Its results are listed in the following table. Every row of the specification held at every crossing, and no run failed. The stopband held at least 44.47 dB (ss_low_3v6_m40) and the image bands at least 47.42 dB (ss_low_3v0_85). The least loop margin was 49.1 degrees (conveyors, ss_low_3v0_85), the corner after trim lay between 19.10 and 21.23 kHz, and the noise at out was at most 58.39 uV, so the 60 uV stretch row held at every crossing.

| Crossing | Code | Corner (kHz) | att500k (dB) | Stopband (dB) | Image bands (dB) | Noise (uV) | cmult_pm | vcii_pm | ota_pm | drv_pm | Settle (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_low_3v0_m40 | 11 | 20.317 | 45.126 | 44.645 | 50.487 | 46.18 | 60.72 | 51.62 | 90.8 | 61.86 | 40.29 |
| ss_low_3v0_85 | 11 | 19.1 | 45.779 | 45.362 | 47.415 | 57.535 | 49.59 | 49.08 | 83.33 | 64.35 | 60.32 |
| ss_low_3v6_m40 | 11 | 20.683 | 44.957 | 44.471 | 50.503 | 47.167 | 65.81 | 52.17 | 91.47 | 61.73 | 74.89 |
| ss_low_3v6_85 | 11 | 19.459 | 45.657 | 45.232 | 49.221 | 58.391 | 54.66 | 49.89 | 83.84 | 64.36 | 61 |
| ff_high_3v0_m40 | 0 | 21.208 | 48.592 | 48.03 | 56.474 | 37.303 | 78.02 | 55.38 | 111.37 | 64.81 | 63.77 |
| ff_high_3v0_85 | 0 | 19.926 | 48.895 | 48.417 | 55.377 | 46.535 | 70.5 | 62.21 | 100.31 | 66.95 | 81.05 |
| ff_high_3v6_m40 | 0 | 21.226 | 48.612 | 48.046 | 56.673 | 38.144 | 80.31 | 56.26 | 111.98 | 64.46 | 81.38 |
| ff_high_3v6_85 | 0 | 19.946 | 48.989 | 48.504 | 55.731 | 47.372 | 72.85 | 63.4 | 100.78 | 67.08 | 78.58 |
| ff_3v0_85 | 10 | 19.137 | 45.438 | 45.044 | 48.524 | 56.101 | 54.62 | 51.34 | 84.72 | 65.1 | 62.16 |
| ss_3v6_m40 | 1 | 20.656 | 48.984 | 48.418 | 56.77 | 39.034 | 78.47 | 58.32 | 110.4 | 63.74 | 83.4 |
| sf | 4 | 20.494 | 47.084 | 46.602 | 52.548 | 46.424 | 67.11 | 58.95 | 95.34 | 65.04 | 63.45 |
| fs | 4 | 20.517 | 47.014 | 46.531 | 52.509 | 46.549 | 67.34 | 59.73 | 96.26 | 64.39 | 63.09 |

Run X8 is `signoff sim benches/crossings.toml ch_oob` on the drawn cell of commit a5cae13 at the three crossings of run X6. With ss devices, low passives, 3.6 V and 85 C every shift was at most 4.21 mV in magnitude. At 3.0 V and 85 C the tone at 2.01 MHz left -37.6 mV with ss devices and low passives and -28.4 mV with ff devices and nominal passives, while the other tones stayed within 2.6 mV. The miss stays in signoff/pending (oob_crossing_2m01).
