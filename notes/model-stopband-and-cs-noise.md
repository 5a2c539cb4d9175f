# Model against the transistors above the band and on the sampling capacitor

## 1 What was seen

The model held its conveyors' Y, X and Z ports as R_Y, R_X with C_X, and R_Z, and the channel had no pole between n1 and ota_buf. At tt (code 4, before the pole was added) it read 46.1, 50.9 and 65.7 dB of attenuation at 1, 2 and 5 MHz against 42.4, 40.9 and 60.0 dB on the transistors, and its SNR of 65.5 dB lay 1.9 dB below the transistors' estimate on the sampling capacitor (ch_cs_noise, 67.4 dB).

## 2 Cause

Above about 100 kHz the ports turn reactive. The Y port of xout measured 108 Ohm at 1 kHz and 5.6 + j15.8 kOhm at 2 MHz, and the Y port of xin 2.3 kOhm and 6.9 + j4.9 kOhm. Both sit in the multiplier's loop (Z1 and Z2), so above its loop bandwidth the multiplier turns inductive (-7.6 pF at 1 MHz on the schematic), which the resistive ports can't give. With the measured port sweeps the model's admittance at n follows the schematic multiplier, taken from the same port runs, within 0.3 pF and 5 % of its conductance up to 2 MHz.

The channel then gained a 64 kOhm and 10 pF pole between n1 and ota_buf, which the model now holds with the buffer's input admittance as its load. The driver's gain at out is taken with the sampler's gate open, as ch measures it, and its gain and noise towards cs with the gate tracking through the on-resistance stand-in of ch_cs_noise.

## 3 Result and what is left

The model bench gave the figures in the following table.

| Corner | Code | Corner error | Attenuation error at 1, 2 and 5 MHz | SNR, model | SNR on cs, transistors |
|---|---|---|---|---|---|
| tt | 5 | 0.40 % | 1.00, 2.61 and 2.05 dB | 66.17 dB | 67.45 dB |
| ff_hot | 10 | 0.43 % | 1.04, 3.40 and 0.98 dB | 65.22 dB | 66.41 dB |

The model still reads 1.2 to 1.3 dB less SNR. From 10 to 100 MHz it puts 111 uV on the sampling capacitor at tt against 71 uV on the transistors, and at 10 MHz 26.3 against 18.5 nV/rtHz. There the noise of the second multiplier dominates, and of that the X noise of xout (2.3 pA/rtHz at 10 MHz), which the block bench takes with Y open and X held at vcm. At ff_hot the model also reads 3.4 dB more attenuation at 2 MHz than the transistors.
