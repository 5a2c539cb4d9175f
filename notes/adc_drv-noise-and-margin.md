# adc_drv: flicker noise against phase margin

## 1 What was seen

The first driver (pair 100/1 µm at 30 µA each, summing mirror 10/2 µm at 30 µA, 1.4 pF Miller caps) had 65 degrees of margin and settled in 32 ns, but drv_noise gave 18 µV at tt and 20 µV at ff_hot against the 8 µV budget. NMOS flicker noise made almost all of it: the input pair 9.7 µV per device and the summing mirror 7.8 µV per device.

Enlarging the pair to 400/3 µm (1200 µm² each) and lengthening the mirror to 8/8 µm brought the noise to 5.8 µV, but drv_loop fell to 38 degrees at 20 MHz (tt, gate closed) and drv_settle showed an 80 mV ring with a 40 ns period.

## 2 Cause

In weak inversion the pair's gm is set by its current, so its fT depends on its gate area alone. At 1200 µm² and 40 µA per device the fT is near 45 MHz. The long mirror added a pole near 40 MHz at the diode node `nd`. Together they cost about 25 degrees at 15 MHz, and with the 8 µV budget neither can simply be made small again.

## 3 Fix

The tail was raised to 80 µA, which raises gm and fT of the pair and lowers the input-referred share of every other source. The mirror was shortened to 4/4 µm at 20 µA, which moves its pole to about 150 MHz for 1.3 µV more noise per device. The Miller caps went to 3 pF each, which puts unity gain between 12 and 23 MHz. The result is 55 to 62 degrees, 54 to 70 ns of settling and 5.0 to 6.6 µV of noise over the five corners.
