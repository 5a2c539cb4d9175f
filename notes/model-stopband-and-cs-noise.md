# Model against the transistors above the band and on the sampling capacitor

## 1 What was seen

The model held its conveyors' Y, X and Z ports as R_Y, R_X with C_X, and R_Z, and the channel had no pole between n1 and ota_buf. At tt (code 4, before the pole was added) it read 46.1, 50.9 and 65.7 dB of attenuation at 1, 2 and 5 MHz against 42.4, 40.9 and 60.0 dB on the transistors, and its SNR of 65.5 dB lay 1.9 dB below the transistors' estimate on the sampling capacitor (ch_cs_noise, 67.4 dB).

## 2 Cause

Above about 100 kHz the ports turn reactive. The Y port of xout measured 108 Ohm at 1 kHz and 5.6 + j15.8 kOhm at 2 MHz, and the Y port of xin 2.3 kOhm and 6.9 + j4.9 kOhm. Both sit in the multiplier's loop (Z1 and Z2), so above its loop bandwidth the multiplier turns inductive (-7.6 pF at 1 MHz on the schematic), which the resistive ports can't give. With the measured port sweeps the model's admittance at n follows the schematic multiplier, taken from the same port runs, within 0.3 pF and 5 % of its conductance up to 2 MHz.

The channel then gained a pole between n1 and ota_buf (64 kOhm and 10 pF, 96 kOhm and 6 pF since commit 7c80ffb), which the model now holds with the buffer's input admittance as its load. The driver's gain at out is taken with the sampler's gate open, as ch measures it, and its gain and noise towards cs with the gate tracking through the on-resistance stand-in of ch_cs_noise.

## 3 Attempts

Each attempt was run with `signoff sim` of the bench `model` (the attenuation of the transistors is that of ch, on the extracted multiplier, at the same code). The model's SNR is that of its sampled record, the transistors' that of ch_cs_noise on the sampling capacitor.

1. **Measured port sweeps and the pole** (above). Runs at tt and ff_hot on the working tree of commit 18e1949, with the 64 kOhm and 10 pF pole, which the table gives.

| Corner | Code | Corner error | Attenuation error at 1, 2 and 5 MHz | SNR, model | SNR on cs, transistors |
|---|---|---|---|---|---|
| tt | 5 | 0.40 % | 1.00, 2.61 and 2.05 dB | 66.17 dB | 67.45 dB |
| ff_hot | 10 | 0.43 % | 1.04, 3.40 and 0.98 dB | 65.22 dB | 66.41 dB |

   The model still read 1.2 to 1.3 dB less SNR. From 10 to 100 MHz it put 111 uV on the sampling capacitor at tt against 71 uV on the transistors, and at 10 MHz 26.3 against 18.5 nV/rtHz. There the noise of the second multiplier dominates, and of that the X noise of xout (2.3 pA/rtHz at 10 MHz), which the block bench took with Y open and X held at vcm, and added to the noise of its Y port taken apart, as if the two were independent.

2. **xout's X noise with its Y loaded as in the loop, and lumped pin capacitance.** The Y and X noise of xout come from the same devices. The block bench now also runs xout with its Y returned to vcm through a noiseless resistor of R2's value, and its short-circuit X current then holds both, correlated as they are in the multiplier; the model takes that current at n and drops xout's Y noise from the Z2 path. At the five corners (the working tree of commit 18e1949 with this change alone) the SNR error fell to 0.01 to 0.23 dB (tt 67.22 against 67.45 dB, ff_hot 66.21 against 66.41 dB), and the attenuation did not move. For the attenuation, a scratch deck at ff_hot placed the extracted capacitance between the multiplier's pins (the 92 capacitors of the extraction whose both ends are pins or the named nets c, nn and cnz, 0.96 pF in all) into the schematic multiplier. At 2 MHz the channel read 57.58 dB with the schematic multiplier, 56.37 dB with those capacitors, 56.45 dB in the model and 53.12 dB with the extracted multiplier: the pins' capacitance is what the model already held, and the 3.3 dB left lies inside the drawn conveyors.

3. **The conveyors' ports from the drawn multiplier** (commit 0680a11, with the 64 kOhm and 10 pF pole). The extracted cmult holds 10 to 25 fF between the conveyors' inner nets and between xin and xout, which slow both loops above 1 MHz. The block bench now cuts the drawn multiplier at the conveyors' five pins (a device on a pin goes to the conveyor's side when it is a transistor, or when resistors alone take it to one of that conveyor's nets) and solves its port sweeps from that, and the capacitance that the layout places between N and xin's own nets is no longer counted twice. The table gives the five corners.

| Corner | Code | Corner error | Attenuation error at 1, 2 and 5 MHz | SNR, model | SNR on cs, transistors | SNR error |
|---|---|---|---|---|---|---|
| tt | 5 | 0.37 % | 0.54, 1.05 and 1.77 dB | 67.23 dB | 67.45 dB | 0.22 dB |
| ss_cold | 1 | 0.26 % | 0.33, 0.64 and 2.46 dB | 68.43 dB | 68.43 dB | 0.01 dB |
| ss_hot | 1 | 0.27 % | 0.39, 1.07 and 3.37 dB | 67.09 dB | 67.29 dB | 0.21 dB |
| ff_cold | 10 | 0.43 % | 0.52, 0.85 and 1.31 dB | 67.67 dB | 67.79 dB | 0.12 dB |
| ff_hot | 10 | 0.43 % | 0.57, 1.41 and 0.89 dB | 66.22 dB | 66.41 dB | 0.20 dB |

## 4 Result and what is left

The SNR is held within 1 dB at every corner. The attenuation is held within 3 dB at every corner and frequency but one: at 5 MHz at ss_hot the model reads 97.91 dB against 94.55 dB. There the channel is 95 dB down. A scratch copy of ch's .ac deck at ss_hot (code 1, commit 0680a11) read the nodes between the stages at 1 to 5 MHz: n1/in, p1/n1, b1/p1 and out/n2 agree with the model's stage gains within 0.25 dB, and n2/b1 reads -29.11 dB against the model's -32.27 dB at 5 MHz. With the 10 Ohm source resistance of vcm in the bench set to 1 mOhm, n2/b1 reads -32.37 dB and the channel 97.84 dB, against 97.99 dB from the model's stage gains. So the rest of the error is the signal current of the first section (its damping branch, CN and R3 return to vcm) flowing through the source resistance of vcm, which the second section shares; the model holds vcm as ideal. The row stays in signoff/pending with this figure and its three attempts; holding vcm's source resistance in the model would be a fourth.

The cut of the drawn multiplier takes the conveyors' nets by their names (xin_ and xout_), which layout/cmult.tcl labels; a pin that the cut finds on only one side stops the bench. A slip in cells/cmult.sp that the drawing does not follow no longer moves the model's ports, so the planted fault of xout built as a VCII+ is caught by LVS of the drawn multiplier, and the fault that moves the model is R2 built of six units, which the drawing follows.
