# Model SNR below the stretch row

## Seen
The model bench gave snr_db between 64.3 dB (ff_hot) and 66.6 dB (ss_cold) on its 8,192-sample record, against the stretch row snr_model of 70 dB. An ideal 12-bit quantiser alone gives 74.0 dB.

## Cause
The sampler folds the channel's whole noise bandwidth into 0 to 500 kHz. At tt the model puts 62 uV on the sampling capacitor from 10 Hz to 100 kHz, 71 uV up to 1 MHz, 106 uV up to 10 MHz and 169 uV up to 100 MHz. kT/C of the 5 pF capacitor adds 29 uV and the quantiser 70.5 uV, so the record holds about 185 uV against a 354 mV tone, 65.6 dB. Above the band the noise at out stays near 30 nV/rtHz up to about 10 MHz, where the driver starts to roll off. In the model most of it comes from the conveyors: without their noise the part above 100 kHz falls from 157 uV to 79 uV. The largest single term is the Y noise of xin (24 nV/rtHz from 1 to 3 MHz), which reaches n through C1 once the multiplier's loop gain has fallen, then the Y and X noise of xout.

The transistor .noise of ch, run once at tt with its sweep taken to 100 MHz (the noise deck of the model bench's run folder with `dec 20 10 100meg`), gives 61.2 uV to 100 kHz, 70.8 uV to 1 MHz, 110.0 uV to 10 MHz and 129.6 uV to 100 MHz. The model follows it within 3 % up to 10 MHz and reads high above (27.7 against 18.1 nV/rtHz at 10 MHz), because it holds the Y ports as resistors. With the transistor density the record would hold about 150 uV, 67.4 dB, so the row is missed either way.

## Fix
None yet. snr_model is a stretch row and gates nothing. Reaching 70 dB leaves about 80 uV for the channel's noise over the whole folded band, so the noise above the band must fall to about half. Because the settling row needs at least 7 MHz of closed-loop bandwidth at the driver, the remedy lies in less noise at n from the conveyors above 1 MHz rather than in a narrower driver.
