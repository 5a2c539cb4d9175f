# Channel noise from the Z buffer of xin

## Seen
The first whole-channel ch run at tt gave 90.9 uV of output noise against the 100 uV limit, before any corner. A per-device breakdown of the .noise run (noise2 plot) put 33 to 35 uV on each device of the Z buffer input pair of both input conveyors, nearly all of it 1/f, and 15 to 17 uV on each device of the output conveyors' Y amplifier pairs.

## Cause
The Z buffer's input pair was 10/1 um. Its voltage noise appears in series with R2 and returns to n as a current, so it reaches the output like the filter's own resistors. NMOS flicker in this kit is large and falls only with gate area.

## Fix
The pair was enlarged to 40/4 um (16 times the area), which brought the channel to 63 uV at tt. The larger pair slowed the Z buffer, and at ff_cold the Y loop margin of vcii_p fell to 38.6 degrees and the Z loop margin to 42.8 degrees. The Y amplifier's dominant capacitor was raised from 11x11 um to 13x13 um and the Z buffer's Miller capacitor from 12x12 um to 14x14 um, which gave 57 and 58 degrees at ff_cold. The Y port impedance at 5 MHz rose from 6.4 to 8.7 kOhm at tt, further from its 2 kOhm target. The output conveyor's Y pair (10/4 um) is still the next largest source.
