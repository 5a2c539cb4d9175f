# ota_buf: compensation after the pole before it

## Seen
With the 64 kOhm and 10 pF pole placed between n1 and ota_buf (notes/ormcap-stopband-dip.md), ota_loop at ff_cold read 36.5 degrees at a 58 MHz crossover, against 88.2 degrees at 23.9 MHz with the buffer on n1 (signoff sim of ota_loop on commit e3a92f5 and on 99c1bb5).

## Cause
The Miller zero (6 pF and 10 kOhm) was placed low to cancel the pole that n1's high source impedance formed with the input pair's gate capacitance. The pole's 10 pF holds inp stiff above a few hundred kilohertz, so that pole is gone and the low zero lifted the loop gain up to 58 MHz, where the output stage's pole and the mirror's doublet take the phase.

## Fix
The nulling resistor is 3.4 kOhm (res_high_po_0p69, l = 7), which puts the zero near the output stage's pole again. signoff sim of ota_loop then gave 92.7 degrees at ff_cold (9.6 MHz), 95.6 at tt, 109.1 at ss_cold, 98.8 at ss_hot and 84.6 at ff_hot, and ota_thd at ss_cold gave -87.2 dBc. The resistor at l = 4 (2 kOhm) gave 75.7 degrees at ff_cold.
