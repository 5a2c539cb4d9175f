# Multiplier loop at n2 near 8 MHz

## Seen
The first cmult_loop run at tt (code 0) gave 72 degrees at n1 but 6.9 degrees at n2, where the loop gain crossed unity a second time at 7.4 MHz. With adc_drv replaced by a 0.2 pF capacitor in a scratch copy of the deck, n2 gave 77.6 degrees and no second crossing.

## Cause
adc_drv is a unity-gain buffer with a 400/3 um input pair (about 2.4 pF of gate-source capacitance). Above a few MHz its closed-loop gain lags, so the current through that capacitance, sC(1 - A(s)), has a negative real part of roughly -w^2 C / wc. Near 8 MHz this is about -27 uS, which raises the impedance of n2 and lifts the multiplier's loop gain back above unity where its phase is near -180 degrees. The plan's stability budget treated the load at n as a capacitance only.

## Fix
A series R-C (10 kOhm res_high_po and 2 pF MIM) from n to vcm is placed inside the multiplier, so both nodes carry it whatever buffer follows. In band it only adds 2 pF to Ceq, which the trim absorbs. Scratch runs at tt with the damping gave 67 degrees and 11 dB of gain margin at n1 and 67 degrees and 9 dB at n2. A 5 kOhm resistor in series with the driver input also removed the second crossing but left the gain margin near 0.2 dB, so it was not used. cmult_loop breaks the loop at both nodes, each with its real load, at codes 0 and 15.
