# Attenuation at 5 MHz

## Seen
With ideal conveyors and buffers standing in for the blocks (a scratch run of the ch bench at tt, code 5), the channel lost 43.4 dB at 500 kHz and 45.7 dB at 1 MHz but only 31.3 dB at 5 MHz.

## Cause
Above the dominant pole at N the multiplier's gain k(s) falls, and at 5 MHz C1 is close to a short, so n sees Rs divided by |1 + k(s)| (about 1.6) instead of 80 pF. Each section then divides by only about RF / (Rs / 1.6). At 1 MS/s a 5 MHz interferer aliases onto DC, so the loss there matters as much as at 500 kHz. Sizing cannot cure it: more CN lowers k(s) further, and less Rs upsets the input conveyor's Y port.

## Fix
Each RF is split into two 32 kOhm halves with 4 pF of MIM from the midpoint to vssa. The same scratch run then gave 43.5 dB at 500 kHz, 47.1 dB at 1 MHz and 47.1 dB at 5 MHz, and the trim moved by one code. The project's rows att1m and att5m (at least 40 dB, from the ch bench) hold the fix. The 8 pF added per channel is MIM outside the multipliers and is counted in the area.
