# Trim range on the loaded multiplier

## Seen
With R3 = 32 + 2 code units, the trim search of the ch bench at ss (27 C, 3.3 V) gave 18.75 kHz at code 0, so the nearest code missed 20 kHz by 6 %, while ff needed only code 11 of 15.

## Cause
The loaded multiplier (damping at n, the conveyors' alpha, Cpar at n and the phase of k(s) near the corner) needs a smaller k than the unloaded arithmetic. The architecture expected this and asked for the range to be recentred once the first transistor multiplier ran.

## Fix
The fixed part of R3 is 28 units, so R3 = 28 + 2 code units and k runs from 5.6 to 11.6. The ch bench then picks code 1 at ss (code 0 gives 20.6 kHz, 3 % in hand) and code 13 at ff (two codes in hand). The corners after trim lie between 18.9 and 20.4 kHz over the five corners.
