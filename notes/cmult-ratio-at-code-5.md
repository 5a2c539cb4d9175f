# Multiplier ratio at code 5 after the stopband pole

## Seen
With the 64 kOhm and 10 pF pole before ota_buf and R3 recentred on 16 fixed units (commit 99c1bb5), the row `ratio` (Ceq / 8 pF of one multiplier at code 5, 7.5 to 12.5) failed in `.ci/run` on a clean clone of commit 0680a11: 7.217 at ff_cold in signoff/cmult.toml and 7.197 at ff_hot in signoff/ormcap.toml, against 8.11 to 10.17 in run S4. No run between those commits had simulated `cmult_ratio`.

## Cause
The pole's capacitor adds to the load at n1 in band, so the channel needs less Ceq from the multipliers, and 16 fixed units moved the trim search back to code 1 at ss. They also lowered k at code 5 from 7.5 to 6.5, so Ceq at code 5 fell by about 12 %. At ff, where the kit's MIM is smallest, that took the ratio below 7.5.

## Fix
More fixed units alone push the slow process onto code 0, the end of the trim range. With 18 fixed units and the 64 kOhm and 10 pF pole, ch gave code 0 at ss_hot and code 9 at ff_hot (`signoff sim` of ch in a scratch copy). The pole was therefore changed to 96 kOhm and 6 pF (276 kHz), which loads n1 with 4 pF less in band, and R3 to 18 fixed units (k = 4.5 to 12.0). `signoff sim` in a scratch copy holding the cells of commit 7c80ffb gave the figures in the following table.

| Bench | Corner | Result |
|---|---|---|
| cmult_ratio | ff_cold | 7.61 to 7.75 over 20 mismatch samples |
| cmult_ratio | ff_hot | 7.58 to 7.73 over 20 mismatch samples |
| ch | ss_cold, ss_hot | code 1, corner 20.53 and 19.32 kHz, stopband 49.4 and 49.9 dB |
| ch | tt | code 5, corner 19.55 kHz, stopband 47.9 dB |
| ch | ff_cold, ff_hot | code 10, corner 20.46 and 19.29 kHz, stopband 45.6 and 46.2 dB |
| ota_loop | ff_cold, ss_cold | 93.2 and 109.7 degrees |
| cmult_loop | ff_hot, ff_cold | 55.0 and 64.6 degrees, worst of n1 and n2 at codes 0, 10 and 15 |
| ch_oob | ff_hot | shift 1.86 mV, residual 2.32 mV |

The pole's capacitor is 4 pF smaller, which saves about 2,300 um2 of MIM. The least stopband attenuation is 0.5 dB lower than with 10 pF (46.2 against 46.7 dB at ff_hot), and the ratio keeps about 1 % of margin at ff.
